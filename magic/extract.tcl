# Flat extraction of one standard cell, driven by EXTRACT_CELL, EXTRACT_TECH and EXTRACT_OUTPUT

# Magic stops a sourced script at its first Tcl error but still exits with status 0,
# so the whole run is caught and a failure leaves with a non-zero status.
if {[catch {
    set cell $::env(EXTRACT_CELL)
    set output $::env(EXTRACT_OUTPUT)
    set tech $::env(EXTRACT_TECH)

    # a failed tech load leaves Magic on its built-in minimum technology without a Tcl error
    tech load $tech
    if {[tech name] ne [file rootname [file tail $tech]]} {
        error "technology [tech name] loaded from $tech"
    }

    # load quietly makes an empty cell when the layout is missing, which would extract to nothing
    if {![file exists $cell.mag]} {
        error "no layout $cell.mag in [pwd]"
    }
    load $cell
    select top cell

    # devices and wiring capacitance
    extract style ngspice()
    extract path .
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract all
    if {![file exists $cell.ext]} {
        error "Magic wrote no $cell.ext"
    }

    # netlist
    ext2spice lvs
    ext2spice format ngspice
    ext2spice merge none
    # lvs turns capacitors off, so the threshold is lowered again to keep every one
    ext2spice cthresh 0
    ext2spice -o $output
    if {![file exists $output]} {
        error "Magic wrote no $output"
    }
} message]} {
    puts stderr "extraction failed: $message"
    exit 1
}

quit -noprompt
