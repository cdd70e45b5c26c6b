# ---------------------------------------------------------------------------
# extract.tcl   Magic extraction of the drawn bias block and bank
# ---------------------------------------------------------------------------
# Magic finds a transistor of n fingers as n devices. The aggressive merge
# joins them into one instance with M=n, whose mismatch the kit scales as
# one device of the whole width, and keeps the whole-IP runs as fast as on
# the schematics. The pair is left to signoff's per-finger extraction,
# since the kit puts a gate resistance on every instance.

# Magic writes each cell's .ext file in the working folder
set layout_dir [file normalize build/layout]
file mkdir build/pex
cd build/pex

foreach cell {veslo_bias veslo_bank} {
    # Magic writes an rppd's EXTBlock as a mask hint of the top cell, and
    # reads the resistor back only with both in one cell
    gds flatglob rppd*
    gds read $layout_dir/$cell.gds

    # Extracted from a flat copy, since in the drawn hierarchy Magic gives
    # merged devices the junction area of their whole node, up to four
    # times the drawn diffusion
    cellname rename $cell ${cell}_drawn
    load ${cell}_drawn
    select top cell
    expand
    flatten $cell
    load $cell
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice merge aggressive
    ext2spice -o $cell.spice $cell
}
quit -noprompt
