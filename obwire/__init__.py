import os

# One BLAS thread a process, set before NumPy loads. The pools already run one process a core, and
# OpenBLAS waking every thread for 10 by 10 matrices made the ladder survey ten times slower under load.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
