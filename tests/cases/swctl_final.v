module swctl (EN_RXSER,
    EN_RXSH,
    EN_TXSER,
    EN_TXSH,
    RX_SEL);
 output EN_RXSER;
 output EN_RXSH;
 output EN_TXSER;
 output EN_TXSH;
 input RX_SEL;

 wire net1;
 wire \sel_b[0] ;

 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_1_0 ();
 sg13g2_antennanp ANTENNA_1 (.A(RX_SEL));
 sg13g2_buf_2 input1 (.A(RX_SEL),
    .X(net1));
 sg13g2_inv_1 \u_inv[0]  (.A(net1),
    .Y(\sel_b[0] ));
 sg13g2_nand2_1 spare (.A(net1),
    .B(net1),
    .Y());
 sg13g2_buf_1 output2 (.X(EN_RXSER),
    .A(net1));
 sg13g2_buf_1 output3 (.A(\sel_b[0] ),
    .X(EN_RXSH));
 sg13g2_buf_1 output4 (.A(\sel_b[0] ),
    .X(EN_TXSER));
 sg13g2_buf_1 output5 (.A(net1),
    .X(EN_TXSH));
endmodule
