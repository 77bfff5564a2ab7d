* swdrv: the four T/R switch gate drivers on VDDH, with a VDD-present safe state.
* Ports: EN_RXSER EN_RXSH EN_TXSER EN_TXSH G_RXSER G_RXSH G_TXSER G_TXSH VDD VDDH VSS
* Each channel (swdrv_ch): lv inverter pair on VDD -> hv level shifter (NMOS inputs, weak cross-coupled PMOS)
* -> hv inverter -> hv output stage whose PMOS leg carries Rup = 200k rppd = 40 Rg. G_* drives the switch gate
* through trsw's own Rg = 5k (rppd). Break-before-make by resistor ratio (both rppd, so it tracks over corners):
*   turn-off  tau_off = (Rg + Rn) Cg,        Rn = 0.13 to 0.19k (hv NMOS 10u at Vgs 3.0 V, hand DC run) << Rg
*   turn-on   tau_on  = (Rg + Rup + Rp) Cg,  Rup = 40 Rg
*   t_off(0.7 V) = tau_off ln(VDDH/0.7);  t_on(0.7 V) = tau_on ln(VDDH/(VDDH-0.7))   (linear Cg)
* The plan's Rg + 3 Rg fails (second review): RX shunt on at 13 ns, RX series off at 33 ns. 20 Rg met 0.7 V with
* linear cmim loads (margin 26 ns at ff_hot) but only 15 ns with real MOS gate loads, whose charge below
* threshold is a fraction of the inversion charge, and -5.4 ns with the shunt read at ff_hot's 0.41 V threshold
* (hand run of the bench with a 0.4 V crossing).
* With the plan's switch sizes as loads, 40 Rg gave RX->TX margins of 50.5 to 56.5 ns and TX->RX 57 to 85 ns at
* tt, ss_cold and ff_hot.
* Rup also limits what an unpowered zap pushes from a pulled-up gate through the output PMOS's drain-well diode
* into VDDH to (V_gate - 0.7)/205k, about 20 uA at 5 V instead of about 0.7 mA (finding F11).
* VDD-present detector: hv NMOS gated by VDD against a 2 uA long-channel hv PMOS; while VDD is low its buffered
* output PDN is at VDDH and forces each latch to the safe state: series off, shunts on (finding F6). The latch
* then holds that state until an input NMOS overpowers it, so a half-risen VDD leaves the safe state in place;
* it releases at VDD = 0.78 to 0.88 V (bench, 200 ns VDD edge), below the 1.08 V minimum.
* The RX series channel turns on through 400k: with the switch's 1.0 mm series (3 pF of gate with its gate-source
* capacitor) and 2.4 mm shunt (5.5 pF) as loads, 200k left the TX->RX margin at +16 ns read at 0.7 V but -11 ns read
* at 0.4 V at ff_hot (drv bench): the series crossed the lowest threshold before the shunt had fallen below it.
* Now (signoff run, drv bench with the switch itself as load, rows bbm_rx_to_tx and bbm_tx_to_rx): read at 0.4 V,
* RX->TX 71 ns at tt and 57 ns at worst (ff_cold), TX->RX 40 ns at tt and 15.6 ns at worst (ff_hot). Cost: full
* turn-on (90 %) in 2.4 to 2.6 us (RX shunt) and 2.1 to 2.3 us (RX series) (drv bench, tt, ff_hot, ss_cold).
* Static VDDH current (bench): 0.01 to 0.02 uA with VDD low; 2.1 to 2.3 uA with VDD up (the detector pull-up).
.subckt swdrv EN_RXSER EN_RXSH EN_TXSER EN_TXSH G_RXSER G_RXSH G_TXSER G_TXSH VDD VDDH VSS
* VDD-present detector (PDN high = VDD missing)
XMdn pdr VDD VSS VSS sg13_hv_nmos w=1u l=1u           ; VDD sense: ~20 uA at 1.08 V, ss -40 C (hand DC run at l=0.45u: 39 uA) >> 2 uA
XMdp pdr VSS VDDH VDDH sg13_hv_pmos w=0.45u l=20u     ; weak pull-up, 2.1 to 2.3 uA (bench): detector's static current
XMd1n pd pdr VSS VSS sg13_hv_nmos w=0.6u l=0.45u      ; buffer: PD = VDD present
XMd1p pd pdr VDDH VDDH sg13_hv_pmos w=0.6u l=0.45u    ; NMOS and PMOS alike: a trip point near VDDH/2
XMd2n PDN pd VSS VSS sg13_hv_nmos w=1u l=0.45u        ; PDN = VDD missing, drives the four forcing NMOS
XMd2p PDN pd VDDH VDDH sg13_hv_pmos w=2u l=0.45u      ; 2:1 for the hv PMOS's lower mobility
* channels: the forcing input on side a makes the output high (shunts), on side b low (series)
Xrs EN_RXSER G_RXSER VSS PDN VDD VDDH VSS swdrv_ch lup=778u ; RX series: forced off; Rup 400k (header)
Xrh EN_RXSH  G_RXSH  PDN VSS VDD VDDH VSS swdrv_ch    ; RX shunt: forced on
Xts EN_TXSER G_TXSER VSS PDN VDD VDDH VSS swdrv_ch    ; TX series: forced off
Xth EN_TXSH  G_TXSH  PDN VSS VDD VDDH VSS swdrv_ch    ; TX shunt: forced on
.ends swdrv

* One driver channel: G follows EN (VDD logic) on the VDDH rail; FA high forces G high, FB high forces G low.
.subckt swdrv_ch EN G FA FB VDD VDDH VSS lup=389u
XMi1n enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; lv input inverter, minimum: loads swctl with ~3 fF
XMi1p enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMi2n enp enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; second inverter gives the true phase for the shifter
XMi2p enp enb VDD VDD sg13_lv_pmos w=1u l=0.13u
XMn1 a enp VSS VSS sg13_hv_nmos w=2u l=0.45u          ; EN=1 pulls a low: ~78 uA at 1.08 V, ss -40 C (hand DC run)
XMn2 b enb VSS VSS sg13_hv_nmos w=2u l=0.45u          ; EN=0 pulls b low
XMfa a FA VSS VSS sg13_hv_nmos w=2u l=0.45u           ; safe-state force, as strong as an input NMOS
XMfb b FB VSS VSS sg13_hv_nmos w=2u l=0.45u           ; (the unused one is tied off and keeps a and b alike)
XMp1 a b VDDH VDDH sg13_hv_pmos w=0.45u l=2u          ; weak cross-coupled pair: about 1/3 of an input NMOS
XMp2 b a VDDH VDDH sg13_hv_pmos w=0.45u l=2u
XMbn c b VSS VSS sg13_hv_nmos w=1u l=0.45u            ; hv inverter: c = !b, drives the output stage (~30 fF)
XMbp c b VDDH VDDH sg13_hv_pmos w=2u l=0.45u
XMon G c VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2      ; turn-off: 0.13 to 0.19k << Rg 5k (hand DC run)
XMop x c VDDH VDDH sg13_hv_pmos w=2u l=0.45u          ; turn-on source; its speed is set by Rup, not by W
XRup x G VSS rppd w=0.5u l={lup}                      ; Rup: 200k = 40 Rg (l=389u) or 400k (RX series): slow turn-on, limits F11 current
.ends swdrv_ch
