* cdc_drivers: switch phases from the controller's enables and the bench clocks

.subckt cdc_drivers VDD VSS PHI1 PHI2 EN_NRST EN_ARST EN_INTEG EN_SAMP EN_HOLD EN_FOLLOW EN_PKT
+ EN_STROBE NRST ARST INTEG INTEG_B HOLD_B FOLLOW FOLLOW_B PS1 PS1_B PS2 PS2_B
+ BOOST BOOST_B PD1 PD2 STROBE

* clock inputs, buffered once so that the pins see one gate each
xphi1 phi1_buf PHI1 VDD VSS sg13g2_buf_2
xphi2 phi2_buf PHI2 VDD VSS sg13g2_buf_2

* static configuration levels
xnrst NRST EN_NRST VDD VSS sg13g2_buf_2
xarst ARST EN_ARST VDD VSS sg13g2_buf_2
xinteg INTEG EN_INTEG VDD VSS sg13g2_buf_2
xintegb INTEG_B EN_INTEG VDD VSS sg13g2_inv_2
xholdb HOLD_B EN_HOLD VDD VSS sg13g2_inv_2
xfollow FOLLOW EN_FOLLOW VDD VSS sg13g2_buf_2
xfollowb FOLLOW_B EN_FOLLOW VDD VSS sg13g2_inv_2

* sampling phases: PS1 is PHI1 or any cycle outside sampling, PS2 is PHI2 inside it
xps1 ps1_raw phi1_buf EN_SAMP VDD VSS sg13g2_nand2b_1
xps1b PS1 ps1_raw VDD VSS sg13g2_buf_2
xps1i PS1_B ps1_raw VDD VSS sg13g2_inv_2
xps2 PS2 phi2_buf EN_SAMP VDD VSS sg13g2_and2_2
xps2b PS2_B phi2_buf EN_SAMP VDD VSS sg13g2_nand2_1

* boost follows PS2 from its own gates, so that the bias load never slows the switches
xboost BOOST phi2_buf EN_SAMP VDD VSS sg13g2_and2_1
xboostb BOOST_B phi2_buf EN_SAMP VDD VSS sg13g2_nand2_1

* packet phases and comparator strobe
xpd1 PD1 phi1_buf VDD VSS sg13g2_buf_1
xpd2 PD2 phi2_buf EN_PKT VDD VSS sg13g2_and2_1
xstrobe strobe_n phi1_buf EN_STROBE VDD VSS sg13g2_nand2_1
xstrobeb STROBE strobe_n VDD VSS sg13g2_inv_2

* wire
cw_phi1 phi1_buf VSS 10f
cw_phi2 phi2_buf VSS 10f
.ends cdc_drivers
