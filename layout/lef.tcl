# saruwb core LEF abstract

# Read the GDS and write the LEF named at the end of the command line. Any
# error quits with status 1, because Magic would otherwise fall back to its
# prompt and wait.
if {[catch {
    lassign [lrange $argv end-1 end] gds lef
    if {![file readable $gds]} {
        error "cannot read $gds"
    }
    puts "lef: reading $gds"
    gds read $gds
    load saruwb_core

    # make a port of every label in the top cell
    select top cell
    port makeall
    set names {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend names [port $index name]
    }
    if {[llength $names] == 0} {
        error "saruwb_core has no labels in its top cell"
    }
    puts "lef: [llength $names] pins from the labels: $names"

    # mark the supplies
    foreach {name use} {vdd power vss ground} {
        if {$name ni $names} {
            error "saruwb_core has no $name label"
        }
        port $name use $use
    }

    # Make en and test inputs and every other pin inout, as on the kit's analog
    # pads. verilog/saruwb_core.v gives the same directions.
    foreach name $names {
        if {$name in {en test}} {
            port $name class input
        } else {
            port $name class inout
        }
        if {$name ni {vdd vss}} {
            port $name use signal
        }
    }

    lef write $lef
    puts "lef: wrote $lef"
} message]} {
    puts stderr "lef: error: $message"
    exit 1
}
quit -noprompt
