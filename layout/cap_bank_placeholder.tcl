# Stand-in for the bank cell, with its outline and connections: tp and tn straps on TopMetal1
# at the edges, and Metal4 trunks of the bits and supplies ending on the bottom edge.
proc draw_cap_bank {} {
    load cap_bank -force
    box 0 0 4 150
    paint metal6
    box 50 0 54 150
    paint metal6
    foreach u {-1.0 -0.5 0.0 0.5 1.0 -1.65 1.65} width {0.2 0.2 0.2 0.2 0.2 0.4 0.4} {
        box [expr {27 + $u - $width / 2}] 0 [expr {27 + $u + $width / 2}] 10
        paint metal4
    }
    return 150
}
