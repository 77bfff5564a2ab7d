#-------------------------------------------------------------------------------
# clamp.tcl  VDDH rail clamp layout, wired by hand
#-------------------------------------------------------------------------------
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2

# fixed seed: the generators name their cells from Magic's random numbers
drc off
random seed 1
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load clamp
box values 0 0 0 0

#--- Drawing helpers -----------------------------------------------------------
# Cuts are painted last, lowest level first, so that no later metal splits a stack.
set cuts {}
set finger 0.83

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc cut {level x1 y1 x2 y2} {
    lappend ::cuts [list $level $x1 $y1 $x2 $y2]
}

# metal from level lo to hi over the box, with a via between each pair
proc stack {lo hi x1 y1 x2 y2} {
    for {set m $lo} {$m <= $hi} {incr m} {
        set g [expr {$m == 6 ? 0.35 : ($m == 7 ? 0 : 0.07)}]
        rect m$m [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
        if {$m < $hi} { cut $m $x1 $y1 $x2 $y2 }
    }
}

# via2 on every listed source/drain column of a device whose columns start at x0
proc columns {x0 list y1 y2} {
    foreach k $list {
        set x [expr {$x0 + $k * $::finger + 0.05}]
        cut 2 $x $y1 [expr {$x + 0.2}] $y2
    }
}

proc evens {n} { set l {}; for {set k 0} {$k <= $n} {incr k 2} { lappend l $k }; return $l }
proc odds  {n} { set l {}; for {set k 1} {$k <= $n} {incr k 2} { lappend l $k }; return $l }

proc place {device name x y args} {
    box values $x $y $x $y
    magic::gencell sg13g2::$device $name {*}$args
}

#--- Clamp transistor ----------------------------------------------------------
# Four rows of 50 fingers, 10 um each. Even columns are VSS, odd columns VDDH.
# Each row carries a VSS strip over its lower half and a VDDH strip over its
# upper half, stacked Metal3 to TopMetal1; TopMetal2 straps take them out.
set rowpitch 12.0
set clampw   [expr {50 * $finger + 0.3}]
for {set i 0} {$i < 4} {incr i} {
    set y [expr {$i * $rowpitch}]
    place sg13_hv_nmos mclamp$i 0 $y w 10 l 0.45 nf 50 guard 0 conn_gates 1 botc 0 viagate 0

    foreach {lo hi list} [list 0.2 4.2 [evens 50] 6.0 10.2 [odds 50]] {
        foreach m {3 4 5 6} { rect m$m 0 [expr {$y + $lo}] $clampw [expr {$y + $hi}] }
        columns 0 $list [expr {$y + $lo + 0.15}] [expr {$y + min($hi, 10.15) - 0.15}]
        cut 3 0.1 [expr {$y + $lo + 0.1}] [expr {$clampw - 0.1}] [expr {$y + $hi - 0.1}]
        cut 4 0.1 [expr {$y + $lo + 0.1}] [expr {$clampw - 0.1}] [expr {$y + $hi - 0.1}]
        cut 5 0.32 [expr {$y + $lo + 0.32}] [expr {$clampw - 0.32}] [expr {$y + $hi - 0.32}]
    }
    cut 6 0.3 [expr {$y + 6.0}] 19.6 [expr {$y + 10.2}]
    cut 6 22.2 [expr {$y + 0.2}] [expr {$clampw - 0.3}] [expr {$y + 4.2}]

    # gate bar widened to take via1 and a Metal2 strip out to the trunk; both
    # stop 0.22 um (Metal2 0.24 um) short of the next row's tie, as wide lines must
    rect m1 0.15 [expr {$y + 10.32}] [expr {$clampw - 0.15}] [expr {$y + 10.93}]
    rect m2 0.1 [expr {$y + 10.45}] 42.8 [expr {$y + 10.84}]
    cut 1 0.3 [expr {$y + 10.5}] [expr {$clampw - 0.3}] [expr {$y + 10.8}]

    # substrate tie under the row, taken up to the row's VSS strip in Metal3
    set t [expr {$y - 0.85}]
    rect psc 0.3 $t [expr {$clampw - 0.3}] [expr {$t + 0.36}]
    rect m2 0.3 [expr {$t - 0.07}] [expr {$clampw - 0.3}] [expr {$t + 0.43}]
    rect m3 0 [expr {$t - 0.1}] $clampw [expr {$y + 0.2}]
    cut 1 0.4 [expr {$t + 0.03}] [expr {$clampw - 0.4}] [expr {$t + 0.33}]
    cut 2 0.4 [expr {$t + 0.03}] [expr {$clampw - 0.4}] [expr {$t + 0.33}]
}

# gate trunk
rect m2 42.2 10.45 42.8 46.85

# TopMetal2 straps: VDDH on the left half, VSS on the right, under 30 um (no slits)
rect m7 0 0 19.9 46.2
rect m7 21.9 0 $clampw 51.1

#--- ESD diodes (kit cells) ----------------------------------------------------
# Dh feeds VDET from VDDH, Db from the bus resistor. PAD is the left Metal2 pin,
# VDD the right one, VSS the Metal1 ring.
foreach {name x} {dh 46.12 db 61.5} {
    box values $x 0 $x 0
    getcell diodevdd_2kv child 0 0 parent $x 0
    identify $name
    stack 1 3 [expr {$x + 1.4}] 0.35 [expr {$x + 8.3}] 1.0
    rect m2 [expr {$x + 7.4}] 33.0 [expr {$x + 10.9}] 36.9
    cut 2 [expr {$x + 7.5}] 35.1 [expr {$x + 10.8}] 36.7
}

# VDDH from the second clamp row's strip to Dh's PAD
rect m3 $clampw 18.0 47.5 22.2
cut 2 44.15 18.15 47.45 22.05

#--- Bus resistor Rb -----------------------------------------------------------
set rbx 73.6
place rppd rb $rbx 8.0 w 1 l 19.2 bar 0 guard 0
rect m2 $rbx 8.0 [expr {$rbx + 1.0}] 8.9
cut 2 [expr {$rbx + 0.1}] 8.1 [expr {$rbx + 0.9}] 8.8
rect m2 $rbx 27.2 [expr {$rbx + 1.0}] 28.06
cut 2 [expr {$rbx + 0.1}] 27.3 [expr {$rbx + 0.9}] 27.96
rect m3 [expr {$rbx - 0.1}] 27.2 [expr {$rbx + 1.1}] 28.06

# bf: Rb to Db's PAD
rect m3 59.4 8.0 [expr {$rbx + 1.1}] 8.9
cut 2 59.5 8.1 62.9 8.8

#--- Detector inverters --------------------------------------------------------
# NMOS row below, PMOS row above. Sources go to strips (VSS, VDET), drains to
# pads, gates through stacked taps to Metal4 verticals.
place sg13_hv_nmos mn1 77.0 6.0 w 8  l 0.45 nf 1  guard 0 conn_gates 1 botc 0 viagate 0
place sg13_hv_nmos mn2 80.0 6.0 w 10 l 0.45 nf 1  guard 0 conn_gates 1 botc 0 viagate 0
# The generator's own ring spacing leaves pSD 0.22 um past the gate (pSD.i wants
# 0.4 on thick oxide), so the ring is pushed 0.48 um further out.
set pmos {guard 1 conn_gates 1 botc 0 viagate 0 set_y_to_guard 0.7}
place sg13_hv_pmos mp1 76.64 21.52 w 4  l 0.45 nf 1  {*}$pmos
place sg13_hv_pmos mp2 81.2  21.52 w 10 l 0.45 nf 2  {*}$pmos
place sg13_hv_pmos mp3 86.5  21.52 w 10 l 0.45 nf 20 {*}$pmos

# VSS strip, dropped onto the VSS bus
rect m3 76.0 4.2 82.4 9.0
columns 77.0 {1} 6.35 8.85
columns 80.0 {1} 6.35 8.85

# VDET strip, and each guard ring joined to a source column in Metal1
rect m3 75.9 22.5 104.9 24.3
columns 77.0 {1} 22.6 24.2
columns 81.56 {0 2} 22.6 24.2
columns 86.86 [evens 20] 22.6 24.2
foreach x {77.83 81.56 86.86} { rect m1 $x 21.5 [expr {$x + 0.3}] 22.5 }

# drains
rect m3 76.0 9.9 77.4 14.1
columns 77.0 {0} 10.05 13.95
rect m3 80.0 9.9 81.9 16.1
columns 80.0 {0} 10.05 15.95
rect m3 76.0 25.2 77.4 26.3
columns 77.0 {0} 25.3 26.2
rect m3 81.4 25.2 82.9 32.3
columns 81.56 {1} 25.35 32.15
rect m3 86.7 25.2 104.0 32.3
columns 86.86 [odds 20] 25.35 32.15

# gate taps: bar widened in Metal1, then via1 to via3
proc tap {x ybar top} {
    rect m1 [expr {$x - 0.25}] $ybar [expr {$x + 0.25}] $top
    stack 2 4 [expr {$x - 0.18}] [expr {$top - 0.6}] [expr {$x + 0.18}] [expr {$top - 0.1}]
    cut 1 [expr {$x - 0.18}] [expr {$top - 0.6}] [expr {$x + 0.18}] [expr {$top - 0.1}]
}
tap 77.565 14.32 15.5
tap 80.565 16.32 17.5

# PMOS gate taps: the guard ring closes above the bar, so the tap leaves in Metal2
proc ptap {x ybar} {
    rect m1 [expr {$x - 0.25}] $ybar [expr {$x + 0.25}] [expr {$ybar + 0.46}]
    cut 1 [expr {$x - 0.18}] [expr {$ybar + 0.12}] [expr {$x + 0.18}] [expr {$ybar + 0.38}]
    rect m2 [expr {$x - 0.25}] [expr {$ybar + 0.06}] [expr {$x + 0.25}] [expr {$ybar + 1.13}]
    stack 2 4 [expr {$x - 0.18}] [expr {$ybar + 0.56}] [expr {$x + 0.18}] [expr {$ybar + 1.06}]
}
ptap 77.565 26.54
ptap 82.2   32.54
ptap 88.5   32.54
rect m3 80.3 33.03 82.45 33.67

# Metal4 verticals: inputs and outputs
rect m4 77.415 14.9 77.715 50.4
rect m4 76.2 10.0 76.5 26.2
rect m4 80.415 16.9 80.715 33.5
rect m4 81.5 10.0 81.8 32.0
rect m4 88.35 19.1 88.65 33.5
rect m4 90.5 25.2 90.8 38.6
cut 3 76.2 10.2 76.5 13.8
cut 3 76.2 25.4 76.5 26.1
cut 3 81.5 10.2 81.8 15.8
cut 3 81.5 25.4 81.8 31.8
cut 3 80.415 33.1 80.715 33.4
cut 3 90.5 25.4 90.8 31.8

# channel: a from stage 1 to 2, b from stage 2 to 3
rect m3 76.1 18.0 80.8 18.4
cut 3 76.2 18.05 76.5 18.35
cut 3 80.415 18.05 80.715 18.35
rect m3 81.4 19.2 88.75 19.6
cut 3 81.5 19.25 81.8 19.55
cut 3 88.35 19.25 88.65 19.55

# VDET strip up to the VDET bus
rect m4 95.0 22.6 95.3 36.7
cut 3 95.0 22.7 95.3 24.1
cut 3 95.0 35.2 95.3 36.6

#--- Routing buses -------------------------------------------------------------
set rgx 133.5
# VSS bus under the diodes and inverters: the first clamp row's VSS strip, extended
rect m3 $clampw 0.2 [expr {$rgx + 0.8}] 4.2
# VDET bus over the diodes and inverters
rect m3 53.3 35.0 [expr {$rgx + 12.6}] 36.8
# clamp gate: trunk to inverter output to Rgpd
rect m3 42.2 38.0 [expr {$rgx + 9.6}] 38.6
cut 2 42.25 38.05 42.75 38.55
cut 3 90.5 38.05 90.8 38.55
# rcc: detector node to Rdet
rect m3 77.3 40.0 [expr {$rgx + 15.6}] 40.6
cut 3 77.415 40.05 77.715 40.55

#--- Capacitors ----------------------------------------------------------------
# Cdet is two 41 um plates; their top plates are joined in TopMetal1, and every
# bottom plate in Metal5.
set capy 52.0
place cap_cmim cdet1 0.0  $capy w 41 l 41 wmax 80 lmax 80
place cap_cmim cdet2 44.2 $capy w 41 l 41 wmax 80 lmax 80
place cap_cmim cvdet 88.4 $capy w 41 l 41 wmax 80 lmax 80
rect m5 42.2 60.0 44.2 86.0
rect m5 86.4 60.0 88.4 86.0
rect m6 41.4 62.0 45.0 84.0

# bottom plates to the VSS strap
rect m5 24.0 48.0 40.0 52.0
rect m6 24.0 47.9 40.0 51.1
cut 5 24.32 48.22 39.68 50.78
cut 6 24.2 48.2 39.8 50.8

# rcc: Cdet2's plate down to the stage 1 input
rect m5 76.0 48.5 79.2 51.0
rect m6 76.0 48.4 79.2 53.0
cut 5 76.32 48.72 78.88 50.68
cut 4 77.415 49.0 77.715 50.3

# VDET: Cvdet's plate down to the VDET bus
rect m5 97.0 48.5 100.2 51.0
rect m6 97.0 48.4 100.2 53.0
cut 5 97.32 48.72 99.88 50.68
rect m4 98.45 35.0 98.75 50.4
cut 4 98.45 49.0 98.75 50.3
cut 3 98.45 35.2 98.75 36.6

#--- Detector and gate resistors -----------------------------------------------
# Rgpd is four 97 um pieces in series, Rdet two, on a 3 um pitch and joined
# alternately at the top and the bottom.
set ry 1.0
foreach {k name} {0 rga 1 rgb 2 rgc 3 rgd 4 rda 5 rdb} {
    set x [expr {$rgx + 3 * $k}]
    place rppd $name $x $ry w 0.5 l 97 bar 0 guard 0
    rect m2 [expr {$x - 0.05}] [expr {$ry - 0.7}] [expr {$x + 0.55}] [expr {$ry + 0.375}]
}
foreach k {0 2 4} {
    set x [expr {$rgx + 3 * $k}]
    rect m2 [expr {$x + 0.07}] [expr {$ry + 97.485}] [expr {$x + 3.43}] [expr {$ry + 97.855}]
}
set x [expr {$rgx + 3}]
rect m2 [expr {$x + 0.07}] [expr {$ry - 0.7}] [expr {$x + 3.43}] [expr {$ry - 0.33}]

# bottom ends: Rgpd's VSS end sits on the VSS bus; the other three rise in Metal4
# to the gate route, the VDET bus and rcc
cut 2 [expr {$rgx + 0.05}] [expr {$ry - 0.6}] [expr {$rgx + 0.45}] [expr {$ry - 0.1}]
foreach {k top} {3 38.6 4 36.8 5 40.6} {
    set x [expr {$rgx + 3 * $k}]
    rect m3 [expr {$x - 0.05}] [expr {$ry - 0.7}] [expr {$x + 0.55}] $ry
    rect m4 [expr {$x + 0.05}] [expr {$ry - 0.7}] [expr {$x + 0.45}] $top
    cut 2 [expr {$x + 0.05}] [expr {$ry - 0.6}] [expr {$x + 0.45}] [expr {$ry - 0.1}]
    cut 3 [expr {$x + 0.05}] [expr {$ry - 0.6}] [expr {$x + 0.45}] [expr {$ry - 0.1}]
    cut 3 [expr {$x + 0.05}] [expr {$top - 0.5}] [expr {$x + 0.45}] [expr {$top - 0.1}]
}

#--- Cuts, lowest level first --------------------------------------------------
foreach level {1 2 3 4 5 6} {
    foreach c $cuts {
        lassign $c l x1 y1 x2 y2
        if {$l == $level} { rect via$level $x1 $y1 $x2 $y2 }
    }
}

#--- Ports ---------------------------------------------------------------------
foreach {name layer x1 y1 x2 y2} [list \
        VDDH   m7 0.0 0.0 19.9 46.2 \
        ESDBUS m3 [expr {$rbx - 0.1}] 27.2 [expr {$rbx + 1.1}] 28.06 \
        VSS    m7 21.9 0.0 $clampw 51.1] {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

select top cell
puts "clamp: [box values]"
gds write clamp
quit -noprompt
