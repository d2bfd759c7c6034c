# Resistance extraction of one drawn net

proc label_box {x y} {
    box values [expr {$x - 8}] [expr {$y - 8}] [expr {$x + 8}] [expr {$y + 8}]
}

proc label_at {text layer x y} {
    label_box $x $y
    label $text c $layer
}

# Magic 8.3.629 needs two passes to keep the port names apart. extresist
# crashes on a net that carries two ports, and ext2spice folds every
# plain label of a net into one node name. So the network is extracted
# with plain labels, and the labels become ports only for the netlister,
# which then keeps them as separate nodes.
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

    # network with plain labels
    extract path $folder
    extract style ngspice()
    extract all
    extresist all

    # ports for the netlister
    set index 0
    foreach entry $port_labels {
        label_box {*}[lrange $entry 2 3]
        port make [incr index]
    }
    extract all

    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -p $folder -o $folder/$name.spice
}
