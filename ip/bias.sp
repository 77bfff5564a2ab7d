* bias: LNA bias from a cascoded 1:10 replica of M1/M2, with a 4-bit binary trim of the replica current.
* Ports: IREF TRIM0 TRIM1 TRIM2 TRIM3 VBIAS VCAS VDD VSS
*   IREF (50 uA, pushed in by the bench) -> NMOS mirror input Mn0 (43.5 units, L = 16u). Sinks into Mpr:
*     It = IREF * (38.5 + code) / 43.5   (base of 38.5 units + binary units 1, 2, 4, 8; unit u = IREF / 43.5)
*   Mpo = 9.75 x Mpr sources 9.75*It into X (replica drain). Msh (PMOS, source X, gate G) passes the surplus to
*   VBIAS, where Mns sinks Is = 25 uA: Irep = 9.75*It - Is, and the LNA's M1 (600u) carries ~10*Irep.
*   Because Is is fixed, one code moves the LNA by 1 / (38.5 + 7.5 - Is/(9.75 u)) = 1 / 43.8 = 2.28 % of the
*   code-7.5 current, and codes 0 / 15 sit -17.1 % / +17.1 % from it (F5: step <= 2.3 %, range >= +-17 %).
*   Hand run at tt, 27 C, 1.2 V, no mismatch (bias + lna at DC, a scratch deck not kept): code 0 4.140 mA, code 7 4.937,
*   code 8 5.051, code 15 5.850 mA (-17.2 % / +17.0 % of the 5.0 mA target; -18.0 % / +15.8 % of code 8).
*   Loop: a replica current step dI leaves X (low impedance, 1/gm_sh) and comes out of VBIAS's capacitor, so the
*   loop is an integrator, unity-gain at gm1r / (2 pi Cb) ~ 6.7 mS / (2 pi 20 pF) ~ 50 MHz, below the X pole
*   (gm_sh / Cx ~ 0.6 mS / 0.6 pF ~ 160 MHz): hand estimate, not yet shown on a stability bench.
* What holds the code over temperature and supply (F5; drift of the code-8 LNA current from 27 C / 1.2 V, nominal
* models, hand runs (scratch decks, not kept): ff_hot +2.2 %, ff_cold -0.5 %, ss_cold -0.6 %, ss_hot -0.4 %; the first cut, with a
* 4u mirror whose drains sat at 0.15 V, gave ff_hot +5.9 %):
*   - every NMOS mirror branch (input, base, each DAC bit, Ig, Is) has its own cascode at one density (1u of
*     width per unit, L 2u), so every mirror drain sits at VCN - Vgs ~ 0.2 V whatever the code and the load;
*   - the mirror is L = 16u, so Vgs(Mn0) = V(IREF) = 0.48 to 0.68 V leaves the input cascode Mcn0 0.28 V or more;
*     V(IREF) <= 0.68 V at ss_hot 1.08 V leaves a real reference 0.4 V;
*   - X = VDD - Ig*Rg (~0.25 V, flat: Mg and Msh at one density cancel their Vsg), so M2r's drain follows M2's
*     (VDD) by a constant; the old narrow-diode offset moved 0.2 to 0.33 V and the LNA/replica ratio 1.6 %;
*   - Rs = 10 x the Ls coil's series loss (0.64 ohm) degenerates M1r as Ls degenerates M1 (LNA/replica 10.0).
*   VCAS = VDD through a 20k feed (no DC current); the LNA decouples it.
.subckt bias IREF TRIM0 TRIM1 TRIM2 TRIM3 VBIAS VCAS VDD VSS
* --- reference mirror, L = 16u, 0.5u fingers everywhere so every ratio is a finger count (unit = 2 fingers)
XMn0  n0d  IREF VSS VSS sg13_lv_nmos w=43.5u l=16u ng=87 ; IREF's mirror input: 43.5 units
XMcn0 IREF VCN  n0d VSS sg13_lv_nmos w=43.5u l=2u ng=87  ; its cascode, 1u per unit like every branch's
XMnb  nb   IREF VSS VSS sg13_lv_nmos w=38.5u l=16u ng=77 ; base: 38.5 units, one instance (its own mismatch draw)
XMcb  PG   VCN  nb  VSS sg13_lv_nmos w=38.5u l=2u ng=77   ; base cascode, always on: drain straight to PG
* --- trim DAC: every unit is its own instance (separate mismatch draws); each bit has its own cascode (so its
*     drain stays at n0d's level whichever bits are on) and a switch above it, where its drop costs nothing
XMu0a n0 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2       ; bit 0: 1 unit
XMc0  c0 VCN  n0  VSS sg13_lv_nmos w=1u l=2u ng=2        ; bit 0 cascode
XS0   PG TRIM0 c0 VSS sg13_lv_nmos w=2u l=0.5u ng=1      ; TRIM0 high adds 1 unit (VDD-level logic); L 0.5u: low off leakage at 125 C
XMu1a n1 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2       ; bit 1: 2 units
XMu1b n1 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2
XMc1  c1 VCN  n1  VSS sg13_lv_nmos w=2u l=2u ng=4
XS1   PG TRIM1 c1 VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMu2a n2 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2       ; bit 2: 4 units
XMu2b n2 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2
XMu2c n2 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2
XMu2d n2 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2
XMc2  c2 VCN  n2  VSS sg13_lv_nmos w=4u l=2u ng=8
XS2   PG TRIM2 c2 VSS sg13_lv_nmos w=8u l=0.5u ng=4
XMu3a n3 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2       ; bit 3: 8 units
XMu3b n3 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2
XMu3c n3 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2
XMu3d n3 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2
XMu3e n3 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2
XMu3f n3 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2
XMu3g n3 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2
XMu3h n3 IREF VSS VSS sg13_lv_nmos w=1u l=16u ng=2
XMc3  c3 VCN  n3  VSS sg13_lv_nmos w=8u l=2u ng=16
XS3   PG TRIM3 c3 VSS sg13_lv_nmos w=16u l=0.5u ng=8
* --- PMOS mirror x9.75, long L (1u). Mpr's drain PRd is held like X (Msh2 as Msh, same G, same density), so
*     Mpr and Mpo see the same Vsd ~0.25 V at every supply: the ratio holds over VDD (F5).
XMpr  PRd PG VDD VDD sg13_lv_pmos w=40u l=1u ng=4       ; ~54 uA at code 8
XMsh2 PG  G  PRd PRd sg13_lv_pmos w=40u l=0.5u ng=8     ; low-voltage cascode diode: PRd = G + Vsg, as X
XMpo  X   PG VDD VDD sg13_lv_pmos w=390u l=1u ng=39     ; 9.75 x Mpr: 0.52 mA into X at code 8
* --- cascode gate VCN = Vgs(Mnc) + I*Rnc: every mirror drain at ~0.2 V (0.18 to 0.23 V over the five corners)
XMpc  VCN PG VDD VDD sg13_lv_pmos w=8u l=1u ng=1        ; ~11 uA, a fifth of Mpr
XMnc  VCN VCN nrc VSS sg13_lv_nmos w=8u l=2u ng=16      ; diode at ~the cascodes' density (1.3 against 1.15 uA/um)
XRnc  nrc VSS VSS rppd w=0.5u l=35u                     ; ~18k: drains at VCN - Vgs ~ 0.2 V
* --- replica, 1:10 of the LNA's M1 (600u, ng 60) and M2 (300u, ng 30), same 10u fingers
XM2r  X  VCAS r1 VSS sg13_lv_nmos w=30u l=0.13u ng=3    ; cascode replica, gate on VCAS like M2
XM1r  r1 VBIAS sr VSS sg13_lv_nmos w=60u l=0.13u ng=6   ; input replica, gate on VBIAS like M1
XRs   sr VSS VSS rppd w=52u l=1u                        ; 6.4 ohm = 10 x Ls's 0.64 ohm (hand run: 8.25 ohm at w=40u)
* --- loop: X -> Msh -> VBIAS (integrating on Cb), Is and Ig from the reference mirror
XMsh  VBIAS G X X sg13_lv_pmos w=20u l=0.5u ng=4        ; carries Is; X = G + Vsg(Msh)
XMg   G G gs gs sg13_lv_pmos w=10u l=0.5u ng=2          ; Msh's density at Ig = Is/2: Vsg(Mg) = Vsg(Msh)
XRg   VDD gs VSS rppd w=1u l=80u                        ; ~21k: X = VDD - Ig*Rg ~ VDD - 0.25 V, flat in temperature
XMng  gc IREF VSS VSS sg13_lv_nmos w=11u l=16u ng=22    ; Ig ~ 12.6 uA (11 units)
XMcg  G  VCN  gc  VSS sg13_lv_nmos w=11u l=2u ng=22     ; its cascode
XMns  sc IREF VSS VSS sg13_lv_nmos w=22u l=16u ng=44    ; Is ~ 25 uA (22 units)
XMcs  VBIAS VCN sc VSS sg13_lv_nmos w=22u l=2u ng=44    ; its cascode: Is holds whatever VBIAS does
XCb   VBIAS VSS cap_cmim w=82u l=82u m=2                ; Cb ~20 pF: the loop's integrating capacitor, RF ground
* --- start-up: the loop has a second, dead state. With no current in the PMOS mirror, VCN is 0 V, every cascode is
*     off, IREF cannot flow into the mirror and It stays 0 (main bench at ss_cold: the LNA drew 0.05 mA after
*     power-up in both supply orders, until a mode change kicked it). While VCN is low, S is high and Msu3 pulls
*     PG down, which turns the PMOS mirror on; once VCN is up (~0.6 V) Msu2 holds S at VSS and Msu3 is off.
XMsu1 S VSS VDD VDD sg13_lv_pmos w=0.15u l=10u          ; weak pull-up of S: well under 1 uA, the start-up's only static current
XMsu2 S VCN VSS VSS sg13_lv_nmos w=2u l=0.5u            ; VCN up: S to VSS
XMsu3 PG S VSS VSS sg13_lv_nmos w=1u l=0.5u             ; the kick: pulls the PMOS mirror's gate down while S is high
* --- cascode gate of the replica
XRc   VDD VCAS VSS rppd w=1u l=80u                      ; ~20k feed: VCAS = VDD, filtered by the LNA's decoupling
.ends bias
