# obwire wire @{name}: @{layer}, @{width} um by @{length} um
drc off
snap internal
cellname rename (UNNAMED) @{name}
load @{name}

# METAL
box values @{metal}
paint @{layer}

# LABELS ON THE CENTRE LINE
@{labels}

# DRIVER PORT
# Only the labels strictly inside this box become ports. A second port on the net crashes extresist.
box values @{port_box}
port makeall

# EXTRACTION
select top cell
extract do resistance
extract all
extresist all
quit -noprompt
