# ----------------------------------------------------------------------------
# line_caps.tcl   Magic C extraction of one access line cell
# ----------------------------------------------------------------------------
crashbackups stop
drc off
gds read $env(LINE_GDS)
load $env(LINE_CELL)
select top cell
expand

# Same settings as the sign-off extraction
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $env(LINE_CELL).spice
quit -noprompt
