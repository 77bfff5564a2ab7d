#-------------------------------------------------------------------------------
# swdrv.tcl  Switch driver layout from the kit's device generators
#-------------------------------------------------------------------------------

load swdrv
box values 0 0 0 0

#--- rows, from the bottom -----------------------------------------------------
set vdd_rail    {0.0 0.6}
set lvp_top     2.2
set lv_jog      3.2
set lvn_bottom  4.2
set vss_rail    {5.0 5.6}
set hvn_top     11.2
set hvn_via     11.75
set track       [dict create pdn 12.35 a 12.95 b 13.55 c 14.15 pdr 12.95 pd 13.55]
set hvp_via     14.75
set hvp_bottom  15.5
set vddh_rail   {18.2 18.8}
set res_jog     19.6
set res_bottom  20.5

#--- columns -------------------------------------------------------------------
# Rup is drawn as 32.42 um stripes in series, 12 for 389u and 24 for the RX
# series' 778u. The pitch keeps 0.42 um between the stripes' SalBlock.
set stripe_l     32.42
set stripe_pitch 1.4
set channel_x0   28.0
set channel_step 18.0
set block_x      {-0.6 99.8}

#--- painting ------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.12}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.12}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

#--- devices -------------------------------------------------------------------
# Each kind is generated once and placed by its origin with getcell. The
# generator puts the active area 0.095 um off the origin, away from the gate
# contact, so rows are aligned on the active edge instead.
set common {guard 0 viasrc 0 viadrn 100 viagate 0}
set gate_top    [concat $common {topc 1 botc 0}]
set gate_bottom [concat $common {topc 0 botc 1}]
set kinds [dict create \
    hvn_w2   [list sg13_hv_nmos 2    0.45 top    $gate_top] \
    hvn_w1   [list sg13_hv_nmos 1    0.45 top    $gate_top] \
    hvn_w06  [list sg13_hv_nmos 0.6  0.45 top    $gate_top] \
    hvn_l1   [list sg13_hv_nmos 1    1    top    $gate_top] \
    hvn_out  [list sg13_hv_nmos 5    0.45 top    {guard 0 viasrc 100 viadrn 0 viagate 0 topc 1 botc 0 nf 2 conn_gates 1}] \
    hvp_w2   [list sg13_hv_pmos 2    0.45 bottom $gate_bottom] \
    hvp_w06  [list sg13_hv_pmos 0.6  0.45 bottom $gate_bottom] \
    hvp_l2   [list sg13_hv_pmos 0.45 2    bottom $gate_bottom] \
    hvp_l20  [list sg13_hv_pmos 0.45 20   bottom $gate_bottom] \
    lvn      [list sg13_lv_nmos 0.5  0.13 bottom $gate_bottom] \
    lvp      [list sg13_lv_pmos 1    0.13 top    $gate_top]]

# hvn_out is the output NMOS, two 5 um fingers whose middle column is G on
# Metal2 and whose outer columns go to VSS.
set cells [dict create]
dict for {kind spec} $kinds {
    lassign $spec device w l side options
    magic::gencell sg13g2::$device scratch w $w l $l {*}$options
    dict set cells $kind [instance list celldef scratch]
    select cell scratch
    delete
}
magic::gencell sg13g2::rppd scratch w 0.5 l $stripe_l guard 0 bar 0 vias 0
dict set cells stripe [instance list celldef scratch]
select cell scratch
delete

proc place {kind x y} {
    global cells
    select clear
    getcell [dict get $cells $kind] child 0 0 parent $x $y
    select clear
}

# source column to the right of the gate, drain column to the left
proc sd_offset {kind} {
    global kinds
    lassign [dict get $kinds $kind] device w l
    return [expr {$l / 2.0 + 0.19}]
}

proc pad_half {kind} {
    global kinds
    lassign [dict get $kinds $kind] device w l
    return [expr {$l / 2.0 - 0.02}]
}

# placed by the active edge on the gate contact's side
proc mos {kind x edge} {
    global kinds
    lassign [dict get $kinds $kind] device w l side
    if {$side eq "top"} {
        place $kind $x [expr {$edge - $w / 2.0 + 0.095}]
    } else {
        place $kind $x [expr {$edge + $w / 2.0 - 0.095}]
    }
}

#--- hv NMOS row ---------------------------------------------------------------
proc hvn {kind x} {
    global hvn_top vss_rail kinds
    lassign [dict get $kinds $kind] device w
    mos $kind $x $hvn_top
    set s [sd_offset $kind]
    set bottom [expr {$hvn_top - $w + 0.3}]
    if {$kind eq "hvn_out"} {
        foreach col {-0.83 0.83} {
            rect m1 [expr {$x + $col - 0.13}] [lindex $vss_rail 1] [expr {$x + $col + 0.13}] $bottom
        }
    } else {
        rect m1 [expr {$x + $s - 0.13}] [lindex $vss_rail 1] [expr {$x + $s + 0.13}] $bottom
    }
}

proc hvn_drain {kind x net} {
    global hvn_top track
    set y [dict get $track $net]
    set d [expr {$x - [sd_offset $kind]}]
    vwire m2 $d [expr {$hvn_top - 0.3}] [expr {$y + 0.15}]
    via1 $d $y
}

# The gate's via sits over the source column, which has no Metal2: beside the
# gate contact it would come within 0.2 um of the drain's Metal2.
proc hvn_gate {kind x} {
    global hvn_top hvn_via
    set g [expr {$x + ($kind eq "hvn_out" ? 0.83 : [sd_offset $kind])}]
    set half [expr {$kind eq "hvn_out" ? 0.83 : [pad_half $kind]}]
    rect m1 [expr {$x - $half}] [expr {$hvn_top + 0.14}] [expr {$g + 0.15}] [expr {$hvn_top + 0.30}]
    rect m1 [expr {$g - 0.15}] [expr {$hvn_top + 0.14}] [expr {$g + 0.15}] [expr {$hvn_via + 0.15}]
    via1 $g $hvn_via
    return $g
}

proc hvn_gate_to {kind x net} {
    global hvn_via track
    set g [hvn_gate $kind $x]
    set y [dict get $track $net]
    vwire m2 $g $hvn_via $y
    via1 $g $y
}

proc hvn_gate_tied {kind x} {
    global hvn_top
    set s [sd_offset $kind]
    rect m1 [expr {$x - [pad_half $kind]}] [expr {$hvn_top + 0.14}] [expr {$x + $s + 0.13}] [expr {$hvn_top + 0.30}]
    rect m1 [expr {$x + $s - 0.13}] [expr {$hvn_top - 0.07}] [expr {$x + $s + 0.13}] [expr {$hvn_top + 0.14}]
}

#--- hv PMOS row ---------------------------------------------------------------
proc hvp {kind x} {
    global hvp_bottom vddh_rail
    mos $kind $x $hvp_bottom
    set s [sd_offset $kind]
    rect m1 [expr {$x + $s - 0.13}] [expr {$hvp_bottom + 0.07}] [expr {$x + $s + 0.13}] [lindex $vddh_rail 0]
}

proc hvp_drain {kind x net} {
    global hvp_bottom track
    set y [dict get $track $net]
    set d [expr {$x - [sd_offset $kind]}]
    vwire m2 $d [expr {$y - 0.15}] [expr {$hvp_bottom + 0.3}]
    via1 $d $y
}

proc hvp_gate {kind x {g ""}} {
    global hvp_bottom hvp_via
    if {$g eq ""} {set g [expr {$x + [sd_offset $kind]}]}
    set half [pad_half $kind]
    rect m1 [expr {min($x - $half, $g - 0.15)}] [expr {$hvp_bottom - 0.30}] \
        [expr {max($x + $half, $g + 0.15)}] [expr {$hvp_bottom - 0.14}]
    rect m1 [expr {$g - 0.15}] [expr {$hvp_via - 0.15}] [expr {$g + 0.15}] [expr {$hvp_bottom - 0.14}]
    via1 $g $hvp_via
    return $g
}

proc hvp_gate_to {kind x net} {
    global hvp_via track
    set g [hvp_gate $kind $x]
    set y [dict get $track $net]
    vwire m2 $g $y $hvp_via
    via1 $g $y
}

#--- Rup stripes ---------------------------------------------------------------
# Straight pieces in series, joined head to head in Metal1; both ends of the
# chain come out at the bottom, at the first stripe and at x_last.
proc stripes {x_last count} {
    global res_bottom stripe_pitch stripe_l
    set y [expr {$res_bottom + $stripe_l / 2.0 + 0.61}]
    set bottom_head [expr {$y - $stripe_l / 2.0 - 0.28}]
    set top_head [expr {$y + $stripe_l / 2.0 + 0.28}]
    set x_first [expr {$x_last - ($count - 1) * $stripe_pitch}]
    for {set i 0} {$i < $count} {incr i} {
        place stripe [expr {$x_first + $i * $stripe_pitch}] $y
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set x1 [expr {$x_first + $i * $stripe_pitch - 0.23}]
        set x2 [expr {$x_first + ($i + 1) * $stripe_pitch + 0.23}]
        set head [expr {$i % 2 == 0 ? $top_head : $bottom_head}]
        rect m1 $x1 [expr {$head - 0.08}] $x2 [expr {$head + 0.08}]
    }
    return [list $x_first $bottom_head]
}

#--- one driver channel --------------------------------------------------------
# PDN pulls latch node a low in the shunt channels (G high) and b low in the
# series channels (G low); the other forcing NMOS has its gate on VSS.
proc channel {x0 en g force count} {
    global lvp_top lvn_bottom lv_jog vdd_rail vss_rail hvn_via hvn_top hvp_bottom res_jog track

    # the latch's input NMOS take their gates from below, over their sources
    set xn1 [expr {$x0 + 1.0}]
    set xfa [expr {$x0 + 3.8}]
    set xn2 [expr {$x0 + 6.6}]
    set xfb [expr {$x0 + 9.4}]

    # lv input inverters, second stage on the left. Each drain column lies
    # straight under the gate via of the NMOS that it drives.
    set inv2 [expr {$xn1 + 0.67}]
    set inv1 [expr {$xn2 + 0.67}]
    foreach x [list $inv2 $inv1] {
        mos lvp $x $lvp_top
        mos lvn $x $lvn_bottom
        rect m1 [expr {$x + 0.125}] [lindex $vdd_rail 1] [expr {$x + 0.385}] [expr {$lvp_top - 0.7}]
        rect m1 [expr {$x + 0.125}] [expr {$lvn_bottom + 0.2}] [expr {$x + 0.385}] [lindex $vss_rail 0]
        rect m1 [expr {$x - 0.13}] [expr {$lvp_top + 0.14}] [expr {$x + 0.13}] [expr {$lvn_bottom - 0.14}]
        vwire m2 [expr {$x - 0.255}] [expr {$lvp_top - 0.97}] [expr {$hvn_via + 0.15}]
    }
    rect m1 [expr {$inv2 - 0.13}] [expr {$lv_jog - 0.15}] [expr {$inv2 + 0.5}] [expr {$lv_jog + 0.15}]
    via1 [expr {$inv2 + 0.35}] $lv_jog
    rect m2 [expr {$inv2 + 0.35}] [expr {$lv_jog - 0.1}] [expr {$inv1 - 0.255}] [expr {$lv_jog + 0.1}]
    pin $en metal1 [expr {$inv1 - 0.13}] [expr {$lv_jog - 0.1}] [expr {$inv1 + 0.13}] [expr {$lv_jog + 0.1}]

    # latch inputs and forcing NMOS
    foreach x [list $xn1 $xfa $xn2 $xfb] {hvn hvn_w2 $x}
    hvn_drain hvn_w2 $xn1 a
    hvn_drain hvn_w2 $xfa a
    hvn_drain hvn_w2 $xn2 b
    hvn_drain hvn_w2 $xfb b
    hvn_gate hvn_w2 $xn1
    hvn_gate hvn_w2 $xn2
    if {$force eq "a"} {
        hvn_gate_to hvn_w2 $xfa pdn
        hvn_gate_tied hvn_w2 $xfb
    } else {
        hvn_gate_tied hvn_w2 $xfa
        hvn_gate_to hvn_w2 $xfb pdn
    }

    # hv inverter and output NMOS
    set xbn [expr {$x0 + 12.2}]
    set xon [expr {$x0 + 15.4}]
    hvn hvn_w1 $xbn
    hvn_drain hvn_w1 $xbn c
    hvn_gate_to hvn_w1 $xbn b
    hvn hvn_out $xon
    hvn_gate_to hvn_out $xon c

    # cross-coupled pair, inverter PMOS and output PMOS
    set xp1 [expr {$x0 + 2.4}]
    set xp2 [expr {$x0 + 6.7}]
    set xbp [expr {$x0 + 10.4}]
    set xop [expr {$x0 + 13.2}]
    hvp hvp_l2 $xp1
    hvp_drain hvp_l2 $xp1 a
    hvp_gate_to hvp_l2 $xp1 b
    hvp hvp_l2 $xp2
    hvp_drain hvp_l2 $xp2 b
    hvp_gate_to hvp_l2 $xp2 a
    hvp hvp_w2 $xbp
    hvp_drain hvp_w2 $xbp c
    hvp_gate_to hvp_w2 $xbp b
    hvp hvp_w2 $xop
    hvp_gate_to hvp_w2 $xop c

    # tracks a, b and c
    hwire m1 [dict get $track a] [expr {$x0 + 0.585}] [expr {$x0 + 7.89}]
    hwire m1 [dict get $track b] [expr {$x0 + 3.59}] [expr {$x0 + 12.65}]
    hwire m1 [dict get $track c] [expr {$x0 + 9.985}] [expr {$x0 + 16.25}]

    # Rup from the output PMOS drain to G
    lassign [stripes $xon $count] x_first head
    set xd [expr {$xop - 0.415}]
    vwire m2 $xd [expr {$hvp_bottom + 0.3}] [expr {$res_jog + 0.1}]
    rect m2 [expr {$x_first - 0.1}] [expr {$res_jog - 0.1}] [expr {$xd + 0.1}] [expr {$res_jog + 0.1}]
    vwire m2 $x_first [expr {$res_jog - 0.1}] $head
    via1 $x_first $head
    vwire m2 $xon [expr {$hvn_top - 0.3}] $head
    via1 $xon $head
    pin $g metal2 [expr {$xon - 0.1}] [expr {$res_jog - 0.1}] [expr {$xon + 0.1}] [expr {$res_jog + 0.1}]
}

#--- VDD-present detector ------------------------------------------------------
proc detector {} {
    global vdd_rail vss_rail hvn_via hvp_via track
    set vdd_mid [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    set vss_mid [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]

    # VDD sense NMOS, its gate straight from the VDD rail
    hvn hvn_l1 3.0
    hvn_drain hvn_l1 3.0 pdr
    set g [hvn_gate hvn_l1 3.0]
    via1 $g $vdd_mid
    vwire m2 $g $vdd_mid $hvn_via

    # long PMOS pull-up, gate to VSS
    hvp hvp_l20 11.0
    hvp_drain hvp_l20 11.0 pdr
    set g [hvp_gate hvp_l20 11.0 13.0]
    via1 $g $vss_mid
    vwire m2 $g $vss_mid $hvp_via

    # two inverters: pd, then PDN
    hvn hvn_w06 6.5
    hvn_drain hvn_w06 6.5 pd
    hvn_gate_to hvn_w06 6.5 pdr
    hvp hvp_w06 23.4
    hvp_drain hvp_w06 23.4 pd
    hvp_gate_to hvp_w06 23.4 pdr
    hvn hvn_w1 9.5
    hvn_drain hvn_w1 9.5 pdn
    hvn_gate_to hvn_w1 9.5 pd
    hvp hvp_w2 26.0
    hvp_drain hvp_w2 26.0 pdn
    hvp_gate_to hvp_w2 26.0 pd

    hwire m1 [dict get $track pdr] 0.81 23.85
    hwire m1 [dict get $track pd] 6.085 26.45
}

#--- rails, taps and wells -----------------------------------------------------
# Thin-oxide taps under each rail, at least 0.27 um from any ThickGateOx. The lv
# PMOS share one nwell on VDD, the hv PMOS another on VDDH.
proc rail {y1 y2 diff cont} {
    global block_x
    lassign $block_x x1 x2
    rect m1 $x1 $y1 $x2 $y2
    rect $diff [expr {$x1 + 0.4}] [expr {$y1 + 0.12}] [expr {$x2 - 0.4}] [expr {$y2 - 0.12}]
    rect $cont [expr {$x1 + 0.4}] [expr {$y1 + 0.22}] [expr {$x2 - 0.4}] [expr {$y2 - 0.22}]
}

lassign $block_x bx1 bx2
rail {*}$vdd_rail nsd nsc
rail {*}$vss_rail psd psc
rail {*}$vddh_rail nsd nsc
rect nwell $bx1 -0.5 $bx2 2.6
rect nwell $bx1 [expr {$hvp_bottom - 0.65}] $bx2 [expr {[lindex $vddh_rail 1] + 0.4}]

#--- the block -----------------------------------------------------------------
detector
set x0 $channel_x0
foreach {en g force count} {
    EN_RXSER G_RXSER b 24
    EN_RXSH  G_RXSH  a 12
    EN_TXSER G_TXSER b 12
    EN_TXSH  G_TXSH  a 12
} {
    channel $x0 $en $g $force $count
    set x0 [expr {$x0 + $channel_step}]
}
hwire m1 [dict get $track pdn] 9.085 [expr {$x0 - $channel_step + 9.85}]

pin VDD  metal1 $bx1 [lindex $vdd_rail 0] [expr {$bx1 + 0.6}] [lindex $vdd_rail 1]
pin VSS  metal1 $bx1 [lindex $vss_rail 0] [expr {$bx1 + 0.6}] [lindex $vss_rail 1]
pin VDDH metal1 $bx1 [lindex $vddh_rail 0] [expr {$bx1 + 0.6}] [lindex $vddh_rail 1]

select clear
gds write swdrv
quit -noprompt
