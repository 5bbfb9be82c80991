# drawing helpers for the core's cells; every coordinate is in microns

proc um {value} {
    return "${value}um"
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a port of the cell: drawn metal, a label on it, and the port index of the schematic's pin order
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# one kit device from its generator, the lower-left corner of its bounding box on x y
proc place {instance device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $instance {*}$args
}
