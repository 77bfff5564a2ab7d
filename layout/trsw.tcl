#-------------------------------------------------------------------------------
# trsw.tcl  Series-shunt T/R switch layout, wired by hand
#-------------------------------------------------------------------------------
# fixed seed: the generators name their cells from Magic's random numbers
drc off
random seed 1
load trsw
box values 0 0 0 0

#--- Drawing -------------------------------------------------------------------
# Cuts are painted last, lowest level first, so that no later metal splits a stack.
set cuts   {}
set cells  [dict create]
set finger 0.83

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc cut {level x1 y1 x2 y2} {
    lappend ::cuts [list $level $x1 $y1 $x2 $y2]
}

# Metal lo to hi over one box. Via1 to via4 sit 0.07 um inside the metal,
# TopVia1 0.35 um (TopMetal1 must enclose it by 0.42), TopVia2 has its own border.
proc strap {lo hi x1 y1 x2 y2} {
    for {set m $lo} {$m <= $hi} {incr m} {
        rect m$m $x1 $y1 $x2 $y2
        if {$m < $hi} {
            set s [dict get {1 0.07 2 0.07 3 0.07 4 0.07 5 0.35 6 0} $m]
            cut $m [expr {$x1 + $s}] [expr {$y1 + $s}] [expr {$x2 - $s}] [expr {$y2 - $s}]
        }
    }
}

# a 0.5 um via stack from metal lo to hi, centred on x y
proc jog {lo hi x y} {
    strap $lo $hi [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

#--- Devices -------------------------------------------------------------------
# Each device is generated once and placed by its origin. The big rows carry
# their drain Metal2 at the top of each finger and their source Metal2 at the
# bottom, so the two never run side by side.
proc make {kind device args} {
    magic::gencell sg13g2::$device scratch {*}$args
    dict set ::cells $kind [instance list celldef scratch]
    select cell scratch
    delete
}

proc place {kind x y {angle 0}} {
    select clear
    if {$angle == 0} {
        getcell [dict get $::cells $kind] child 0 0 parent $x $y
    } else {
        getcell [dict get $::cells $kind] $angle child 0 0 parent $x $y
    }
    select clear
}

# a row of n fingers by its active's lower left corner
proc row {kind n x0 ya bar} {
    set dy [expr {$bar eq "top" ? 5.095 : 4.905}]
    place $kind [expr {$x0 + $n * $::finger / 2.0 + 0.15}] [expr {$ya + $dy}]
}

# via2 on the drain (parity 0) or source (parity 1) columns of a row. Within
# its share of the finger a column has no unlike Metal2 beside it, so the
# Metal2 widens to 0.61 um there and takes two via2 across; the last column
# stays narrow, clear of the wiring past the row's end.
proc columns {x0 n parity y1 y2 {half 0.305}} {
    for {set k $parity} {$k <= $n} {incr k 2} {
        set x [expr {$x0 + 0.15 + $k * $::finger}]
        set width [expr {$k == $n ? 0.1 : $half}]
        rect m2 [expr {$x - $width}] [expr {$y1 - 0.05}] [expr {$x + $width}] [expr {$y2 + 0.05}]
        cut 2 [expr {$x - $width}] $y1 [expr {$x + $width}] $y2
    }
}

set nmos {w 10 l 0.45 guard 0 conn_gates 1 viagate 0}
make txser  sg13_hv_nmos {*}$nmos nf 240 topc 1 botc 0 viadrn -35 viasrc +35
make rxser  sg13_hv_nmos {*}$nmos nf 110 topc 0 botc 1 viadrn -60 viasrc +25
make rxsh   sg13_hv_nmos {*}$nmos nf 240 topc 0 botc 1 viadrn -40 viasrc +45
make txsh   sg13_hv_nmos {*}$nmos nf 6   topc 1 botc 0 viadrn -35 viasrc +35
make pullup sg13_hv_pmos w 10 l 0.45 nf 30 guard 1 conn_gates 1 topc 0 botc 1 viagate 0 \
    set_y_to_guard 0.7
make rg     rppd  w 1   l 19.2 guard 0 bar 0
make rant   rppd  w 1   l 38.5 guard 0 bar 0
make rvbt   rhigh w 0.5 l 11.1 guard 0 bar 0
make rvbb   rhigh w 0.5 l 6.2  guard 0 bar 0
set cmim {wmax 80 lmax 80}
make ctx    cap_cmim w 73   l 73   {*}$cmim
make cvb    cap_cmim w 58   l 58   {*}$cmim
make cgth   cap_cmim w 45   l 45   {*}$cmim
make cgs    cap_cmim w 18.3 l 18.3

#--- Switch rows ---------------------------------------------------------------
# One row each, stacked so that the zap runs straight up and down through the
# straps shared between neighbours: TXN over the TX series, ANT between it
# and the RX series, RXN between the RX series and the RX shunt, VSS below.
row rxsh  240 0     8.0  bottom
row rxser 110 0     23.0 bottom
row txser 240 0     37.5 top
row txsh  6   203.0 37.5 top

columns 0     240 1  8.4 10.6
columns 0     240 0 15.3 17.6
columns 0     110 1 23.4 25.3
columns 0     110 0 27.3 32.6
columns 0     240 1 37.9 39.9
columns 0     240 0 45.1 47.1
columns 203.0 6   1 37.9 39.9
columns 203.0 6   0 45.1 47.1

#--- Zap path straps -----------------------------------------------------------
# Unlike straps stand as far apart as the finger shares allow, their upper
# metals further still: facing edges and their overlap of each other's finger
# columns add straight to the off capacitance of the switch.

# VSS: RX shunt sources down in Metal3, then up the stack below the row
rect  m3  -4.0 -8.0 199.5 10.9
strap 3 7 -4.0 -8.0 199.5 7.0

# RXN: RX series sources to RX shunt drains. The upper metals run only over
# the shunt's drains, where the current spreads along the row.
strap 3 7 -4.0 15.0 199.5 18.6
strap 3 7 91.6 18.6 199.5 20.4
strap 3 5 -4.0 18.6 91.6  24.6
rect  m3  -4.0 24.6 91.6  25.6

# ANT: RX series drains and TX series sources. Past the RX series the top
# metals widen over the band, for the TX current on its way to the port.
rect  m3  -4.0 27.0 91.6  28.0
strap 3 7 -4.0 28.0 91.6  40.2
strap 3 7 91.6 37.4 199.5 40.2
strap 6 7 91.6 35.2 199.5 37.4

# TXN: TX series and TX shunt drains up into the DC block's bottom plates
strap 3 5 0     44.8 208.6 48.5
rect  m5  0     48.5 208.6 51.0
rect  m5  208.6 47.0 301.3 51.0
rect  m6  0     44.8 208.6 49.6
rect  m6  208.6 47.6 301.3 49.6
cut   5   0.35  45.15 208.25 49.25
cut   5   208.6 47.95 300.95 49.25

#--- Substrate ties ------------------------------------------------------------
# Thin-oxide taps 0.3 um or more from the rows' thick-gate oxide: one under
# the RX shunt and one column at each end of the rows, all on VSS.
foreach {x1 y1 x2 y2} {-1.2 6.6 200.9 7.2  -1.2 6.6 -0.6 47.0  200.3 6.6 200.9 47.0} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
rect m2 -1.1 6.66 198.6 7.14
cut 1 -1.0 6.76 198.5 7.04
cut 2 -1.0 6.76 198.5 7.04

#--- DC block ------------------------------------------------------------------
# Four plates in a row over the TXN strap, each fed from its lower edge. TXIN
# is TopMetal2 strips over the top plates, joined by a bar along the top.
for {set i 0} {$i < 4} {incr i} {
    set x0 [expr {$i * 75.7}]
    place ctx [expr {$x0 + 37.1}] 87.6
    foreach {a b} {1.3 21.8  26.8 47.3  52.3 72.8} {
        rect m7 [expr {$x0 + $a}] 51.8 [expr {$x0 + $b}] 123.4
        cut  6  [expr {$x0 + $a}] 51.8 [expr {$x0 + $b}] 104.0
    }
    rect m7 [expr {$x0 + 1.3}] 104.0 [expr {$x0 + 72.8}] 123.4
    cut  6  [expr {$x0 + 1.3}] 104.0 [expr {$x0 + 72.8}] 123.4
}
rect m7 1.3 104.0 300.5 123.4

#--- RX gates ------------------------------------------------------------------
# Lanes in Metal2 along the bottom of the band right of the RX series, from
# the gate bars and the pull-ups to the gate resistors and ports.
set lane [dict create grh 20.9 grs 21.6 bus 22.3 esdn 23.0]
proc lane {net x1 x2} {
    set y [dict get $::lane $net]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
lane grs  92.55 225.3
lane grh  149.0 228.3
lane bus  95.0  237.3
lane esdn 95.0  239.8

# RX series bar (below the row) to the grs lane
rect m1 91.4  22.70 93.0  22.86
rect m1 92.4  22.50 93.0  22.96
rect m2 92.45 22.50 92.95 22.96
rect m2 92.55 21.45 92.85 22.96
cut  1  92.5  22.55 92.9  22.91

# RX shunt bar (below the row, under VSS rather than RXN) up past the row's end
rect m1 199.35 7.70  200.2  7.86
rect m1 199.7  7.40  200.2  7.86
rect m2 199.7  7.40  200.2  7.86
cut  1  199.8  7.48  200.1  7.78
rect m2 199.85 7.40  200.15 21.05

#--- ESD pull-ups --------------------------------------------------------------
# Two PMOS drawn alike. Sources and ring to ESDBUS at the left end, drains
# to their gate lane at the right end through Metal4, gate bar down to ESD_N.
proc pullup {x drain} {
    set y 30.0
    place pullup $x $y
    set left [expr {$x - 12.6}]
    set base [expr {$y - 4.905}]
    set top  [expr {$base + 10.0}]

    # source strap and the ring, down to ESDBUS
    rect m3 $left [expr {$base + 0.3}] [expr {$left + 25.2}] [expr {$base + 4.3}]
    columns $left 30 1 [expr {$base + 0.4}] [expr {$base + 4.2}] 0.1
    set xsource [expr {$x - 12.3}]
    rect m3 [expr {$xsource - 0.2}] 22.05 [expr {$xsource + 0.2}] [expr {$base + 0.3}]
    jog 2 3 $xsource [dict get $::lane bus]
    rect m1 [expr {$xsource - 0.25}] [expr {$y - 6.25}] [expr {$xsource + 0.25}] [expr {$y - 5.75}]
    jog 1 3 $xsource [expr {$y - 6.0}]

    # drain strap to the gate lane
    rect m3 $left [expr {$top - 4.3}] [expr {$left + 25.2}] [expr {$top - 0.3}]
    columns $left 30 0 [expr {$top - 4.2}] [expr {$top - 0.4}] 0.1
    set xdrain [expr {$x + 12.3}]
    jog 3 4 $xdrain [expr {$top - 1.0}]
    rect m4 [expr {$xdrain - 0.2}] [dict get $::lane $drain] [expr {$xdrain + 0.2}] [expr {$top - 1.0}]
    jog 2 4 $xdrain [dict get $::lane $drain]

    # gate bar, widened for a via1, down to ESD_N
    rect m1 [expr {$x - 0.25}] [expr {$y - 5.6}] [expr {$x + 0.25}] [expr {$y - 5.05}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 5.6}] [expr {$x + 0.25}] [expr {$y - 5.1}]
    cut  1  [expr {$x - 0.15}] [expr {$y - 5.5}] [expr {$x + 0.15}] [expr {$y - 5.2}]
    rect m2 [expr {$x - 0.15}] [expr {[dict get $::lane esdn] - 0.15}] [expr {$x + 0.15}] [expr {$y - 5.5}]
}
pullup 107.5 grs
pullup 137.0 grh

#--- TX gates ------------------------------------------------------------------
# TX series bar to a Metal3 line down the gap after the rows, then right to Rgts
rect m1 199.35 47.64 200.15 47.80
rect m1 199.65 47.64 200.15 48.10
rect m2 199.65 47.64 200.15 48.10
cut  1  199.75 47.74 200.05 48.00
rect m2 199.8  42.4  200.1  48.10
jog  2 3 199.95 42.6
rect m3 199.8  24.05 200.1  42.6
rect m3 199.8  24.05 231.2  24.35

# TX shunt bar to a Metal2 line down past VB, then right to Rgth and Cgth
rect m1 208.13 47.64 209.8  47.80
rect m1 209.3  47.64 209.8  48.10
rect m2 209.3  47.64 209.8  48.10
cut  1  209.4  47.74 209.7  48.00
rect m2 209.4  25.35 209.7  48.10
rect m2 209.4  25.35 237.5  25.65

#--- Gate resistors and ports --------------------------------------------------
# Each Rg stands in the lane between Cgs and Cgth; its lower head goes down
# to a Metal2 port on the bottom edge, under the VSS rail.
foreach {x net port} {225.0 grs G_RXSER  228.0 grh G_RXSH  231.0 gts G_TXSER  234.0 gth G_TXSH} {
    place rg $x 9.5
    rect m2 [expr {$x - 0.2}] -8.0 [expr {$x + 0.2}] -0.3
    pin $port m2 [expr {$x - 0.2}] -8.0 [expr {$x + 0.2}] -7.6
    jog 2 3 $x 19.35
    set y [expr {$net eq "gts" ? 24.2 : ($net eq "gth" ? 25.5 : [dict get $lane $net])}]
    rect m3 [expr {$x - 0.2}] 19.35 [expr {$x + 0.2}] $y
    if {$net ne "gts"} { jog 2 3 $x $y }
}
foreach {net x port} {bus 237.0 ESDBUS  esdn 239.5 ESD_N} {
    set y [dict get $lane $net]
    jog 2 3 $x $y
    rect m3 [expr {$x - 0.2}] -8.0 [expr {$x + 0.2}] $y
    pin $port m3 [expr {$x - 0.2}] -8.0 [expr {$x + 0.2}] -7.6
}

#--- Gate capacitors -----------------------------------------------------------
# Cgs: bottom plate on the RXN strap, top plate through TopMetal2 to grs
place cgs 212.25 10.55
rect m5 199.5 14.0 202.6 18.6
jog   2 3 212.5 21.6
strap 3 7 211.0 21.2 214.0 23.2
rect m7 203.8 2.1 220.7 23.2
cut  6  203.8 2.1 220.7 19.0

# Cgth: bottom plate on VB, top plate through TopMetal2 to gth
place cgth 265.6 23.3
strap 2 7 235.5 24.5 237.5 26.5
rect m7 235.5 24.5 263.5 26.5
foreach {a b} {243.8 263.5  268.5 287.4} {
    rect m7 $a 1.5 $b 45.1
    cut  6  $a 1.5 $b 45.1
}
rect m7 243.8 1.5 287.4 6.5

#--- RF bias -------------------------------------------------------------------
# VB: TX shunt sources to Cgth's bottom plate, then up to TopMetal2 and over
# to the two Cvb top plates in the right-hand column
strap 3 5 202.6 37.2 244.0 41.2
rect  m5 288.7 30.0 297.8 34.0
strap 5 7 292.0 30.0 296.0 34.0
rect  m7 292.0 30.0 306.3 34.0

foreach y {29.6 91.2} { place cvb 334.1 $y }
rect m5 304.5 -1.0 363.7 0.0
rect m5 304.5 59.2 363.7 62.0
foreach {a b} {305.8 331.8  336.8 362.4} {
    rect m7 $a 1.3 $b 119.9
    cut  6  $a 1.3 $b 58.1
    cut  6  $a 62.7 $b 119.9
}
rect m7 331.8 114.9 336.8 119.9

# Rvbt from VDDH and Rvbb to VSS, both up to VB
place rvbt 301.5 16.0
place rvbb 299.0 18.3
jog 2 5 297.3 30.5
rect m2 297.1 22.2 297.5 30.5
rect m2 297.1 22.2 301.7 22.5
rect m2 298.82 21.6 299.18 22.5
rect m2 301.32 21.6 301.68 22.5
rect m2 301.32 -8.0 301.68 10.4
pin VDDH m2 301.32 -8.0 301.68 -7.6
rect m2 298.82 -4.3 299.18 14.98
jog 2 5 299.0 -4.0

# Rant from VB to the far end of the ANT strap, laid along the band's top
place rant 176.3 35.3 90
jog 2 3 195.84 35.3
rect m3 195.64 35.3 196.04 37.6
jog 2 4 156.76 35.3
rect m4 156.56 33.6 156.96 35.3
rect m4 156.56 33.6 203.0 34.0
rect m4 202.6  33.6 203.0 37.6

#--- VSS rail ------------------------------------------------------------------
# Joins the Cvb bottom plates to the core's VSS under the small devices
strap 5 6 199.5 -8.0 363.7 -1.0

#--- Cuts, lowest level first --------------------------------------------------
foreach level {1 2 3 4 5 6} {
    foreach c $cuts {
        lassign $c l x1 y1 x2 y2
        if {$l == $level} { rect via$level $x1 $y1 $x2 $y2 }
    }
}

#--- Ports ---------------------------------------------------------------------
pin ANT  m7 -4.0  28.0  0.0   40.2
pin RXN  m7 -4.0  15.0  0.0   18.6
pin VSS  m7 -4.0  -8.0  199.5 -7.0
pin TXIN m7 140.0 119.4 160.0 123.4

select top cell
puts "trsw: [box values]"
gds write trsw
quit -noprompt
