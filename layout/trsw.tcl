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

# an opening in a wide metal, so that no part of it is wider than 30 um
proc slot {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    erase $layer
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
# Metal2 widens there and takes two via2 across (three at half 0.52, still
# clear of the unlike column's Metal1); the last column stays narrow, clear
# of the wiring past the row's end.
proc columns {x0 n parity y1 y2 {half 0.305}} {
    for {set k $parity} {$k <= $n} {incr k 2} {
        set x [expr {$x0 + 0.15 + $k * $::finger}]
        set width [expr {$k == $n ? 0.1 : $half}]
        rect m2 [expr {$x - $width}] [expr {$y1 - 0.05}] [expr {$x + $width}] [expr {$y2 + 0.05}]
        cut 2 [expr {$x - $width}] $y1 [expr {$x + $width}] $y2
    }
}

set nmos {w 10 l 0.45 guard 0 conn_gates 1 viagate 0}
make txser  sg13_hv_nmos {*}$nmos nf 80  topc 1 botc 0 viadrn -45 viasrc +45
make rxser  sg13_hv_nmos {*}$nmos nf 140 topc 0 botc 1 viadrn -60 viasrc +25
make rxsh   sg13_hv_nmos {*}$nmos nf 240 topc 0 botc 1 viadrn -40 viasrc +45
make txsh   sg13_hv_nmos {*}$nmos nf 6   topc 0 botc 1 viadrn -45 viasrc +45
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
# The TX series sits at the ANT port's end of the band, so its current
# reaches the port without running along the RX series.
row rxsh  240 0    8.0  bottom
row rxser 140 0    23.0 bottom
row txser 80  0    37.5 top
row txsh  6   70.0 37.5 bottom

columns 0    240 1 8.4   10.6
columns 0    240 0 15.3  17.6
columns 0    140 1 23.4  25.3
columns 0    140 0 27.3  32.6
columns 0    80  1 37.75 41.2  0.52
columns 0    80  0 43.6  47.25 0.52
columns 70.0 6   1 37.75 41.2  0.52
columns 70.0 6   0 43.6  47.25 0.52

#--- Zap path straps -----------------------------------------------------------
# Unlike straps stand as far apart as the finger shares allow, their upper
# metals further still: facing edges and their overlap of each other's finger
# columns add straight to the off capacitance of the switch.

# VSS: RX shunt sources down in Metal3, then up the stack below the row
rect  m3  -4.0 -8.0 199.5 10.9
strap 3 7 -4.0 -8.0 199.5 7.0

# RXN: RX series sources to RX shunt drains. The upper metals run only over
# the shunt's drains, where the current spreads along the row.
strap 3 7 -4.0  15.0 199.5 18.6
strap 3 7 116.6 18.6 199.5 20.4
strap 3 5 -4.0  18.6 116.6 24.6
rect  m3  -4.0  24.6 116.6 25.6

# ANT: RX series drains and TX series sources. The top metals also reach
# down over the RX series' gates, clear of RXN; past the TX series the strap
# covers the RX series' drains only.
rect  m3  -4.0 27.0 116.6 28.0
strap 6 7 -4.0 26.0 116.6 28.0
strap 3 7 -4.0 28.0 66.4  41.5
strap 3 7 66.4 28.0 116.6 36.4

# TXN: TX series and TX shunt drains up into the DC block's bottom plates.
# TopMetal2 starts 5 um above ANT's, as wide TopMetal2 lines side by side
# for more than 50 um must.
strap 3 4 0.0  43.3  82.0  53.0
rect  m5  0.0  43.3  82.0  53.7
rect  m6  0.0  43.3  81.16 52.66
rect  m7  0.0  46.5  82.0  53.7
cut   4   0.07 43.37 81.93 52.93
cut   5   0.35 43.65 80.81 52.31
cut   6   0.0  46.5  81.16 52.66

#--- Substrate ties ------------------------------------------------------------
# Thin-oxide taps 0.3 um or more from the rows' thick-gate oxide: one under
# the RX shunt, one between the RX and TX series, one column at each end of
# the rows and one between the TX series and the TX shunt, all on VSS. Every
# part of a row is within 20 um of a tap (LU.b).
foreach {x1 y1 x2 y2} {-1.2 6.6 200.9 7.2  -1.2 34.95 116.6 35.55  -1.2 6.6 -0.6 47.0
                       200.3 6.6 200.9 20.0  67.9 37.5 68.5 47.0} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
rect m2 -1.1 6.66 198.6 7.14
cut 1 -1.0 6.76 198.5 7.04
cut 2 -1.0 6.76 198.5 7.04

#--- DC block ------------------------------------------------------------------
# Four plates two by two over the TX series. Each net has TopMetal2 over one
# pair: TXN over the lower plates, down onto the TXN strap, and TXIN over the
# upper ones, up to the port. Across the gaps the other net changes plates in
# TopMetal1: TXN islands carry the bottom plates up to their TopMetal2, TXIN
# bridges carry the upper top plates down to the lower ones.
foreach x0 {0 82.0} {
    foreach y0 {53.5 137.5} {
        place ctx [expr {$x0 + 37.1}] [expr {$y0 + 37.1}]
    }
}
rect m5 74.2 53.5  82.0  211.7
rect m5 0.0  127.7 156.2 137.5

# TXN islands: the vertical gap, with TopMetal2 on its lower half, and pieces
# of the horizontal one
rect m6 75.04 49.0  81.16 210.9
cut  5  75.39 54.0  80.81 210.55
cut  6  75.04 53.5  81.16 135.3
foreach {a b} {12.44 30.16  43.44 61.76  94.44 112.16  125.44 143.76} {
    rect m6 $a 128.54 $b 136.66
    cut  5  [expr {$a + 0.35}] 128.89 [expr {$b - 0.35}] 136.31
    cut  6  $a 128.54 $b 135.3
}

# TXIN bridges between the pieces
foreach {a b} {0.8 10.8  31.8 41.8  63.4 73.4  82.8 92.8  113.8 123.8  145.4 155.4} {
    rect m6 $a 126.9 $b 138.3
}

# TopMetal2 of each net, 5 um apart, with openings on a 27 um pitch
rect m7 0.0 53.5  156.2 135.3
rect m7 0.0 140.3 156.2 211.7
foreach x {12.0 39.0 66.0 93.0 120.0 147.0} {
    foreach {y1 y2} {57.0 77.0  84.0 104.0  108.0 128.0  143.0 163.0  170.0 190.0  197.0 206.0} {
        slot m7 $x $y1 [expr {$x + 3.0}] $y2
    }
}

# TXIN down onto the upper top plates, 1 um clear of the openings
foreach {a b} {0.8 11.0  16.0 38.0  43.0 65.0  70.0 73.4  82.8 92.0  97.0 119.0  124.0 146.0  151.0 155.4} {
    cut 6 $a 140.3 $b 210.9
}

#--- RX gates ------------------------------------------------------------------
# Lanes in Metal2 along the bottom of the band right of the RX series, from
# the gate bars and the pull-ups to the gate resistors and ports.
set lane [dict create grh 20.9 grs 21.6 bus 22.3 esdn 23.0]
proc lane {net x1 x2} {
    set y [dict get $::lane $net]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
lane grs  117.45 225.3
lane grh  173.9  228.3
lane bus  119.9  237.3
lane esdn 119.9  239.8

# RX series bar (below the row) to the grs lane
rect m1 116.3  22.70 117.9  22.86
rect m1 117.3  22.50 117.9  22.96
rect m2 117.35 22.50 117.85 22.96
rect m2 117.45 21.45 117.75 22.96
cut  1  117.4  22.55 117.8  22.91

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
pullup 132.4 grs
pullup 161.9 grh

#--- TX gates ------------------------------------------------------------------
# TX series bar to a Metal2 line along the DC block's lower edge, then down
# in Metal3 past the pull-ups and right to Rgts
rect m1 66.55  47.64 67.35  47.80
rect m1 66.85  47.64 67.35  48.10
rect m2 66.85  47.64 67.35  48.65
cut  1  66.95  47.74 67.25  48.00
rect m2 66.85  48.35 180.3  48.65
jog  2 3 180.15 48.5
rect m3 180.0  24.05 180.3  48.5
rect m3 180.0  24.05 231.2  24.35

# TX shunt bar (below the row) to a Metal2 line above the pull-ups, then down
# and right to Rgth
rect m1 75.08  37.20 76.7   37.36
rect m1 76.1   37.00 76.7   37.46
rect m2 76.15  36.90 76.65  37.46
cut  1  76.2   37.05 76.6   37.41
rect m2 76.15  36.90 177.5  37.20
rect m2 177.2  25.35 177.5  37.20
rect m2 177.2  25.35 234.25 25.65

#--- Gate resistors and ports --------------------------------------------------
# Each Rg stands in the lane between Cgs and the VDDH divider; its lower head
# goes down to a Metal2 port on the bottom edge, under the VSS rail.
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

# Cgth: on the driver side of Rgth, so that it slows the shunt's turn-on
# alone. Top plate through TopMetal2 and down Metal4 to Rgth's lower head,
# bottom plate onto the VSS rail.
place cgth 223.1 52.1
strap 4 7 235.5 24.5 237.5 26.5
rect m7 235.5 24.5 244.4 30.0
rect m4 235.8 -0.3 236.2 24.5
jog  2 4 236.0 -0.3
rect m2 234.2 -0.5 236.0 -0.1
rect m5 246.2 29.0 246.9 75.2
foreach {a b} {200.8 220.5  225.5 244.4} {
    rect m7 $a 29.8 $b 74.4
    cut  6  $a 29.8 $b 74.4
}

#--- RF bias -------------------------------------------------------------------
# VB: TX shunt sources along Metal4 above the pull-ups, then up Metal5 and
# over in TopMetal2 to the two Cvb top plates
strap 3 4 69.7  37.45 75.6  41.5
rect  m4  69.7  37.45 186.0 41.5
rect  m5  182.0 37.45 186.0 41.5
cut   4   182.07 37.52 185.93 41.43
rect  m5  182.0 41.5  186.0 100.0
strap 5 7 182.0 90.0  186.0 100.0
rect  m7  182.0 90.0  244.9 100.0

foreach y {107.6 169.6} { place cvb 216.6 $y }
foreach {a b} {188.3 214.3  219.3 244.9} {
    rect m7 $a 78.8 $b 198.4
    cut  6  $a 78.8  $b 136.4
    cut  6  $a 140.8 $b 198.4
}

# Rvbt from VDDH and Rvbb to VSS, both up, then left in Metal4 along Cgth's
# lower edge to the VB strap
place rvbt 242.0 16.0
place rvbb 244.5 18.3
rect m2 241.82 21.6 242.18 22.5
rect m2 244.32 21.6 244.68 22.5
rect m2 241.82 22.2 244.68 22.5
rect m2 243.05 22.2 243.45 27.5
jog  2 4 243.25 27.5
rect m4 183.8  27.3  243.25 27.7
rect m4 183.8  27.3  184.2  37.45
rect m2 241.82 -8.0 242.18 10.4
pin  VDDH m2 241.82 -8.0 242.18 -7.6
rect m2 244.32 -4.3 244.68 14.98
jog  2 5 244.5 -4.0

# Rant from VB to the ANT strap past the TX series, laid along the band's top
place rant 104.0 44.5 90
jog  2 3 84.46 44.5
rect m3 84.26  34.5 84.66  44.5
jog  2 4 123.54 44.5
rect m4 123.34 41.0 123.74 44.5

#--- VSS rail ------------------------------------------------------------------
# Joins the Cvb bottom plates to the core's VSS down the right edge and
# along the bottom, under the small devices
strap 5 6 199.5 -8.0 252.0 -1.0
rect  m5  246.9 -1.0 252.0 199.2
rect  m6  247.1 -1.0 252.0 199.2
cut   5   247.45 -0.65 251.65 198.85
rect  m5  246.2 78.0  246.9 137.2
rect  m5  246.2 140.0 246.9 199.2

#--- Cuts, lowest level first --------------------------------------------------
foreach level {1 2 3 4 5 6} {
    foreach c $cuts {
        lassign $c l x1 y1 x2 y2
        if {$l == $level} { rect via$level $x1 $y1 $x2 $y2 }
    }
}

#--- Ports ---------------------------------------------------------------------
pin ANT  m7 -4.0 26.0  0.0  41.5
pin RXN  m7 -4.0 15.0  0.0  18.6
pin VSS  m7 -4.0 -8.0  199.5 -7.0
pin TXIN m7 68.0 207.7 88.0 211.7

select top cell
puts "trsw: [box values]"
gds write trsw
quit -noprompt
