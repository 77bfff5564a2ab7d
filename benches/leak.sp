leak: clamp and trigger leakage from VDDH in operation, settled transient
* What is measured: esd_trig and clamp each on their own VDDH source at {vddh}; leak_ua is the sum of the two
* supply currents, averaged over the last 2 us of a 20 us transient (40 detector time constants, so the RC nodes
* have settled; a failed .op would only be a transient's start). The trsw cell is present because its two ESD
* pull-ups (source and well on ESDBUS) belong to the trigger path: their off current, with one drain at VSS in either
* mode, is drawn from VDDH through Rbus and so counts in the trigger's share. The switch's own VDDH (its VB
* divider, 10 uA) is fed by a separate source and does not count. ANT sits at VB (~1.0 V) through trsw's own 20k
* feed; the gates are in RX mode behind a 100 ohm driver impedance.
* Also prints leak_clamp_ua and leak_trig_ua (the split) and trig_margin_v = v(ESDBUS) - v(ANT), the trigger
* diode's reverse bias at DC.
Vhtrig VHT 0 {vddh}                       ; esd_trig's VDDH (counted)
Vhcl   VHC 0 {vddh}                       ; clamp's VDDH (counted)
Vhsw   VHS 0 {vddh}                       ; switch VB divider (not counted)
Xtrig  ANT ESDBUS ESD_N VHT 0 esd_trig
Xcl    VHC ESDBUS 0 clamp
Xsw    ANT RXN TXIN G_RXSER G_RXSH G_TXSER G_TXSH ESDBUS ESD_N VHS 0 trsw
Xpad   ANT 0 pad
Xpadtx TXIN 0 pad
Rtx    TXIN 0 50                           ; the TX port's 50 ohm (gives TXIN its DC path)
Vgrs   grs_s 0 {vddh}                      ; RX mode: series on
Rgrs   grs_s G_RXSER 100
Vgrh   grh_s 0 0                           ; RX shunt off
Rgrh   grh_s G_RXSH 100
Vgts   gts_s 0 0                           ; TX series off
Rgts   gts_s G_TXSER 100
Vgth   gth_s 0 {vddh}                      ; TX shunt on
Rgth   gth_s G_TXSH 100
.control
tran 10n 20u
meas tran itrig avg i(Vhtrig) from=18u to=20u
meas tran iclamp avg i(Vhcl) from=18u to=20u
meas tran vbus find v(esdbus) at=20u
meas tran vant find v(ant) at=20u
meas tran vgate find v(xcl.gate) at=20u
let leak_trig_ua = -itrig * 1e6
let leak_clamp_ua = -iclamp * 1e6
let leak_ua = leak_trig_ua + leak_clamp_ua
let trig_margin_v = vbus - vant
print leak_ua leak_trig_ua leak_clamp_ua trig_margin_v
.endc
.end
