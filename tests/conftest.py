import os

# BLAS THREADS
# Test modules may load NumPy before obwire, so the package's one-thread setting is repeated here.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
