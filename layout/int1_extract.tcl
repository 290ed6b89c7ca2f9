# Run from the project root after layout/int1.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1_extract.tcl

crashbackups stop

# Magic carries on with the next command after an error, so every step is caught and the
# process leaves with a non-zero status instead.
if {[catch {
    drc off
    file mkdir build/layout/extract
    cd build/layout/extract
    file delete -force int1_fingers.spice int1_merged.spice

    gds read ../int1.gds
    if {[cellname list exists int1] eq 0} {error "build/layout/int1.gds holds no cell int1"}
    load int1
    select top cell
    expand
    flatten int1_flat
    load int1_flat
    select top cell

    # CAPACITANCE ONLY
    extract do local
    extract no resistance
    extract do aliases
    extract all

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0

    ext2spice merge none
    ext2spice -o int1_fingers.spice
    ext2spice merge aggressive
    ext2spice -o int1_merged.spice

    foreach written {int1_fingers.spice int1_merged.spice} {
        if {![file exists $written] || [file size $written] == 0} {error "ext2spice wrote no $written"}
    }
} problem]} {
    puts stderr "int1_extract: $problem"
    exit 1
}
quit -noprompt
