#-------------------------------------------------------------------------------
# esd_trig.tcl  Trigger diode, ESD bus and detector layout
#-------------------------------------------------------------------------------
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load esd_trig
units microns
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

#--- Devices -------------------------------------------------------------------
# The kit's own diode cell, since the generator's extracts as nothing
getcell diodevdd_2kv child 0 0 parent 14 11

set cmim {wmax 80 lmax 80}
place Cbus1  cap_cmim  56.6  29.6  w 58   l 58   {*}$cmim
place Cbus2  cap_cmim 116.6  29.6  w 58   l 58   {*}$cmim
place Cdet1  cap_cmim  23.1  81.1  w 41   l 41   {*}$cmim
place Cdet2  cap_cmim  66.1  81.1  w 41   l 41   {*}$cmim
place Cesdn1 cap_cmim 101.5  73.5  w 25.8 l 25.8 {*}$cmim
place Cesdn2 cap_cmim 129.3  73.5  w 25.8 l 25.8 {*}$cmim

# Guard rings moved off the gate ends, where pSD.i and pSD.j fail by default
set mos {l 0.45 guard 1 botc 0 viagate 0 conn_gates 1 set_y_to_guard 0.8}
place Mn1 sg13_hv_nmos  91.5 99.5 w 4  nf 1 {*}$mos
place Mp1 sg13_hv_pmos  97.5 96.5 w 10 nf 2 {*}$mos
place Mp2 sg13_hv_pmos 104.5 96.5 w 10 nf 1 {*}$mos
place Mn2 sg13_hv_nmos 112.0 96.5 w 10 nf 4 {*}$mos

# Rbus 388u and Rdet 194u as six straight 97u pieces in series
foreach i {0 1 2 3 4 5} {
    place R$i rppd [expr {148.5 + 2 * $i}] 51.0 w 0.5 l 97 guard 0 bar 0 vias 0
}

#--- ANT: diode PAD up to both top metals --------------------------------------
stack {via2 via3 via4} 11.98 18.855 15.38 40.215
stack {metal3 metal4 metal5 metal6} 0 18.755 15.48 40.315
rect via5 0.35 19.1 15.13 39.97
rect via6 0 18.755 15.48 40.315

#--- ESDBUS: diode VDD, Cbus, resistor heads and pull-up rings -----------------
stack {via2 via3 via4} 21.44 14.835 24.84 44.235
stack {metal3 metal4 metal5} 18 14.735 25.5 44.335
rect metal6 17.8 14.2 26.0 44.8
rect via5 18.2 14.9 25.3 44.1
rect via6 18.3 14.7 25.5 44.3

# TopMetal2 wider than 30 um needs a slit (Slt.c), so two strips joined at the
# ends. Wide TopMetal2 lines side by side for more than 50 um stand 5 um apart,
# here and from rcd and ESD_N above.
rect metal7 17.8 0 160 25.5
rect metal7 17.8 30.5 160 56.0
rect metal7 17.8 0 26.0 56.0
rect metal7 147.5 0 160 108.5
foreach x1 {28.0 88.0} {
    rect via6 $x1 1.0 [expr {$x1 + 57.2}] 25.3
    rect via6 $x1 30.7 [expr {$x1 + 57.2}] 55.8
}

stack {metal3 metal4 metal5} 154 103.8 160 108.3
rect metal6 153.6 103.2 160 108.5
stack {via3 via4 via5} 154.4 104.0 159.6 108.0
rect via6 153.6 103.2 160 108.5
rect metal3 98.3 104.3 160 104.8

foreach x {98.5 103.6} {
    rect metal1 [expr {$x - 0.2}] 102.495 [expr {$x + 0.4}] 103.1
    rect via1 $x 102.7 [expr {$x + 0.2}] 102.9
    rect metal2 $x 102.64 [expr {$x + 0.2}] 104.8
    rect via2 $x 104.45 [expr {$x + 0.2}] 104.7
}
rect metal1 150.27 99.5 152.73 100.0
rect via1 151.4 99.65 151.6 99.85
rect metal2 151.4 99.59 151.6 104.8
rect via2 151.4 104.45 151.6 104.7

#--- Resistor string -----------------------------------------------------------
foreach {x1 x2} {148.27 150.73 152.27 154.73 156.27 158.73} {
    rect metal1 $x1 1.9 $x2 2.45
}
rect metal1 154.27 99.5 156.73 100.0

rect metal1 158.27 99.5 158.73 100.2
rect via1 158.4 99.75 158.6 99.95
rect metal2 158.35 99.69 158.65 108.5
rect metal2 158.0 107.5 159.0 108.5

#--- rcd: Cdet, Rdet and the inv1 gates ----------------------------------------
rect metal7 2.8 61.0 86.4 78.7
rect metal7 2.8 83.7 86.4 101.4
rect metal7 2.8 61.0 9.0 101.4
rect metal7 80.0 61.0 86.4 108.5
foreach x1 {3.0 46.0} {
    rect via6 $x1 61.2 [expr {$x1 + 40.2}] 78.5
    rect via6 $x1 83.9 [expr {$x1 + 40.2}] 101.2
}

rect metal6 80.0 103.1 86.4 108.5
rect via6 80.0 103.1 86.4 108.5
rect metal5 80.2 103.3 86.2 108.3
stack {metal3 via3 via4 via5} 80.4 103.5 86.0 108.1
rect metal4 80.4 105.3 148.9 105.8

rect metal1 148.27 99.5 148.73 100.2
rect via1 148.4 99.75 148.6 99.95
rect metal2 148.4 99.69 148.6 105.8
rect via2 148.4 105.4 148.6 105.7
rect metal3 148.3 105.2 148.9 105.9
rect via3 148.5 105.35 148.8 105.75

rect metal2 91.4 103.3 97.185 103.6
rect metal3 93.9 103.3 94.2 105.8
rect via2 93.9 103.3 94.2 103.6
rect via3 93.9 105.4 94.2 105.7

#--- Inverters -----------------------------------------------------------------
# gate bars widened for a via1, whose Metal2 leaves over the guard ring
foreach {x1 x2 gx} {91.085 91.915 91.4  96.67 98.33 96.985  104.085 104.915 104.4  110.34 113.66 111.485} {
    rect metal1 $x1 101.515 $x2 101.9
    rect via1 $gx 101.6 [expr {$gx + 0.2}] 101.8
    rect metal2 $gx 101.545 [expr {$gx + 0.2}] 103.6
}

# sources to the guard ring
rect metal1 91.765 96.4 92.065 97.6
foreach x {97.35 104.765 111.02 112.68} {
    rect metal1 $x 90.4 [expr {$x + 0.3}] 91.6
}

# x: inv1 drains to the inv2 gates
rect via2 90.985 99.3 91.185 99.7
rect metal3 90.985 99.3 93.6 99.7
rect metal3 93.3 96.3 93.6 99.7
foreach x {96.57 98.23} {
    rect via2 $x 96.3 [expr {$x + 0.2}] 96.7
}
rect metal3 93.3 96.3 101.2 96.7
rect metal3 100.9 96.3 101.2 103.6
rect metal3 100.9 103.3 104.6 103.6
rect via2 104.4 103.3 104.6 103.6
rect metal2 104.4 103.3 111.685 103.6

# ESD_N: inv2 drains to Cesdn
foreach x {103.985 110.24 111.9 113.56} {
    rect via2 $x 96.3 [expr {$x + 0.2}] 96.7
}
rect metal3 103.8 96.3 116.0 96.7
rect metal3 115.6 91.0 116.0 96.7

rect metal7 88.8 61.0 142.0 86.2
rect via6 89.0 61.2 114.0 86.0
rect via6 116.8 61.2 141.8 86.0
rect metal7 115 86.2 119 91.5
rect metal6 115 88 119 91.5
rect via6 115 88 119 91.5
rect metal5 115.2 88.2 118.8 91.3
stack {metal3 via3 via4 via5} 115.4 88.4 118.6 91.1

#--- VSS: cap bottom plates, diode ring and NMOS rings -------------------------
rect metal5 27 0 146.2 59.2
rect metal5 2 59.2 142.8 87.0
rect metal5 2 87.0 87.2 102.2

foreach {y1 y2} {11 12.35 46.7 48.05} {
    stack {metal2 metal3 metal4} 14.1 [expr {$y1 + 0.1}] 23.6 [expr {$y2 - 0.1}]
    stack {via1 via2 via3 via4} 14.3 [expr {$y1 + 0.25}] 23.4 [expr {$y2 - 0.25}]
    rect metal5 14 $y1 27.5 $y2
}

rect metal1 88.2 97.5 90.655 100.5
stack {metal2 metal3 metal4} 88.25 97.55 89.85 100.45
stack {via1 via2 via3 via4} 88.35 97.65 89.75 100.35
rect metal5 87.0 97.3 90.0 100.7

rect metal1 110 88.9 114 90.45
stack {metal2 metal3 metal4} 110.05 88.95 113.95 89.95
stack {via1 via2 via3 via4} 110.15 89.05 113.85 89.85
rect metal5 110 86.9 114 90.0

#--- Ports ---------------------------------------------------------------------
pin ANT    metal7 1 29.5
pin ESDBUS metal7 153 30
pin ESD_N  metal7 140 73
pin VDDH   metal2 158.5 108
pin VSS    metal5 145 1

select top cell
gds write esd_trig
quit -noprompt
