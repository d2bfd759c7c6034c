# Resistance extraction of one drawn net

proc label_box {x y} {
    box values [expr {$x - 8}] [expr {$y - 8}] [expr {$x + 8}] [expr {$y + 8}]
}

proc label_at {text layer x y} {
    label_box $x $y
    label $text c $layer
}

# Magic 8.3.629's extresist keeps a drawn wire's resistance but not its
# capacitance to the substrate, so odrin import reads two files of this one
# run: the plain extraction's NAME.ext (the net's substrate and coupling
# capacitance) and extresist's NAME.res.ext (the resistor network with node
# coordinates). The port labels are plain labels: extresist keeps each as
# a node of its own name.
proc extract_net {name folder} {
    global port_labels
    crashbackups stop
    drc off
    units internal
    snap internal
    load $name -silent
    draw $name
    select top cell

    # check the drawing, cells included
    drc on
    drc check
    drc catchup
    set errors [drc listall count total]
    drc off
    if {$errors != 0} {
        puts stderr "$name: $errors DRC errors"
        puts stderr [drc listall why]
        quit -noprompt
    }

    # flatten, so that extresist sees the devices of the cells
    select top cell
    flatten ${name}_flat
    load ${name}_flat
    cellname delete $name
    cellname rename ${name}_flat $name
    select top cell

    # keep only the port labels, because the cells' pin labels on the
    # drawn net would be folded into its ports. The net's own name goes
    # first, at the driver, because Magic names a net after its first label.
    erase labels
    lassign [lindex $port_labels 0] text layer x y
    label_at $name $layer $x $y
    foreach entry $port_labels {
        label_at {*}$entry
    }

    # the plain extraction, then the resistor network from it
    extract path $folder
    extract style ngspice()
    extract all
    extresist all
}
