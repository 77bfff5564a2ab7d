trsw_loss: the switch alone between 50 ohm ports at 2.44 GHz, RX and TX mode
*-------------------------------------------------------------------------------
* trsw_loss.sp  Insertion loss of the switch alone, both modes
*-------------------------------------------------------------------------------

*--- Supplies and gate levels --------------------------------------------------
Vvddh   VDDH     0        {vddh}
Vgate   gon      0        {vddh}

*--- RX mode: RX series and TX shunt on ----------------------------------------
* ESD_N on ESDBUS holds both pull-ups off. ANT sits at VB, so the port reaches
* it through a 1 nF block whose reactance is 0.07 ohm.
Xrx     ant_r    rxn_r    txin_r   gon  0    0    gon  bus_r  bus_r  VDDH  0  trsw
Rbus_r  VDDH     bus_r    200k
Vsrc_r  src_r    0        dc 0 ac 1
Rsrc_r  src_r    port_r   50
Cblk_r  port_r   ant_r    1n
Rtx_r   txin_r   0        50
Clna_r  rxn_r    out_r    10p
Rlna_r  out_r    0        50

*--- TX mode: TX series and RX shunt on ----------------------------------------
Xtx     ant_t    rxn_t    txin_t   0    gon  gon  0    bus_t  bus_t  VDDH  0  trsw
Rbus_t  VDDH     bus_t    200k
Vsrc_t  src_t    0        dc 0 ac 1
Rsrc_t  src_t    txin_t   50
Cblk_t  ant_t    out_t    1n
Rload_t out_t    0        50
Clna_t  rxn_t    lna_t    10p
Rlna_t  lna_t    0        50

*--- Figures -------------------------------------------------------------------
.control
op
let ant_dc_v = v(ant_r)
echo "ant_dc_v = $&ant_dc_v"
ac lin 1 2.44e9 2.44e9
let rx_loss_db = -db(2*v(out_r))
let tx_loss_db = -db(2*v(out_t))
let tx_iso_db  = -db(2*v(lna_t))
echo "rx_loss_db = $&rx_loss_db"
echo "tx_loss_db = $&tx_loss_db"
echo "tx_iso_db = $&tx_iso_db"
.endc
.end
