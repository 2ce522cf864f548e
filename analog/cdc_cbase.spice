* Every unit is 0.85 of its nominal value plus six trim capacitors of 0.47%, 0.94%, 1.88%, 3.76%,
* 7.52% and 15.04%, so CBTRIM spans 0.85 to 1.146 of nominal in steps of 0.47% (code 32 gives
* 1.0004). All units share one bottom node and the trim capacitors of one weight share theirs: a
* unit whose top stays at VREF moves no charge however its bottom is driven, so only the top
* switches follow SEL.

.subckt cdc_cbase VDD VSS VREF CS NINT PS1 PS2 SEL0 SEL1 SEL2 SEL3 CBT0 CBT1 CBT2 CBT3 CBT4 CBT5

* base 5 pF and pad compensation, always selected
xc0a top0 bot cap_cmim w=37.59u l=37.59u
xc0b top0 bot cap_cmim w=37.59u l=37.59u
xc0t0 top0 trim0 cap_cmim w=3.91u l=3.91u
xc0t1 top0 trim1 cap_cmim w=5.54u l=5.54u
xc0t2 top0 trim2 cap_cmim w=7.86u l=7.86u
xc0t3 top0 trim3 cap_cmim w=11.14u l=11.14u
xc0t4 top0 trim4 cap_cmim w=15.78u l=15.78u
xc0t5 top0 trim5 cap_cmim w=22.34u l=22.34u
* the kit's analog pad loads CS with about 0.26 pF at 0.15 V, which the sensor switches sample
* with Cs; this plate takes back 0.19 pF of it and leaves the rest to the pedestal
xcpad top0 bot cap_cmim w=11.2u l=11.2u

* 2.75 pF unit
xc1a top1 bot cap_cmim w=39.42u l=39.42u
xc1t0 top1 trim0 cap_cmim w=2.88u l=2.88u
xc1t1 top1 trim1 cap_cmim w=4.1u l=4.1u
xc1t2 top1 trim2 cap_cmim w=5.82u l=5.82u
xc1t3 top1 trim3 cap_cmim w=8.25u l=8.25u
xc1t4 top1 trim4 cap_cmim w=11.69u l=11.69u
xc1t5 top1 trim5 cap_cmim w=16.55u l=16.55u

* 5.5 pF unit
xc2a top2 bot cap_cmim w=39.42u l=39.42u
xc2b top2 bot cap_cmim w=39.42u l=39.42u
xc2t0 top2 trim0 cap_cmim w=4.1u l=4.1u
xc2t1 top2 trim1 cap_cmim w=5.82u l=5.82u
xc2t2 top2 trim2 cap_cmim w=8.25u l=8.25u
xc2t3 top2 trim3 cap_cmim w=11.69u l=11.69u
xc2t4 top2 trim4 cap_cmim w=16.55u l=16.55u
xc2t5 top2 trim5 cap_cmim w=23.43u l=23.43u

* 11 pF unit
xc3a top3 bot cap_cmim w=45.53u l=45.53u
xc3b top3 bot cap_cmim w=45.53u l=45.53u
xc3c top3 bot cap_cmim w=45.53u l=45.53u
xc3t0 top3 trim0 cap_cmim w=5.82u l=5.82u
xc3t1 top3 trim1 cap_cmim w=8.25u l=8.25u
xc3t2 top3 trim2 cap_cmim w=11.69u l=11.69u
xc3t3 top3 trim3 cap_cmim w=16.55u l=16.55u
xc3t4 top3 trim4 cap_cmim w=23.43u l=23.43u
xc3t5 top3 trim5 cap_cmim w=33.16u l=33.16u

* 22 pF unit
xc4a top4 bot cap_cmim w=45.53u l=45.53u
xc4b top4 bot cap_cmim w=45.53u l=45.53u
xc4c top4 bot cap_cmim w=45.53u l=45.53u
xc4d top4 bot cap_cmim w=45.53u l=45.53u
xc4e top4 bot cap_cmim w=45.53u l=45.53u
xc4f top4 bot cap_cmim w=45.53u l=45.53u
xc4t0 top4 trim0 cap_cmim w=8.25u l=8.25u
xc4t1 top4 trim1 cap_cmim w=11.69u l=11.69u
xc4t2 top4 trim2 cap_cmim w=16.55u l=16.55u
xc4t3 top4 trim3 cap_cmim w=23.43u l=23.43u
xc4t4 top4 trim4 cap_cmim w=33.16u l=33.16u
xc4t5 top4 trim5 cap_cmim w=46.91u l=46.91u

* shared bottom: VSS in PS1, VREF in PS2 (about 33 pF, so wide)
xmbotl bot PS1 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboth bot PS2 VREF VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* trim bottoms: follow the shared bottom when the bit is set, else sit at VREF
xtrimb0 cbt0_b CBT0 VDD VSS sg13g2_inv_1
xtrimb1 cbt1_b CBT1 VDD VSS sg13g2_inv_1
xtrimb2 cbt2_b CBT2 VDD VSS sg13g2_inv_1
xtrimb3 cbt3_b CBT3 VDD VSS sg13g2_inv_1
xtrimb4 cbt4_b CBT4 VDD VSS sg13g2_inv_1
xtrimb5 cbt5_b CBT5 VDD VSS sg13g2_inv_1
xtrim0 trim0 PS1 PS2 CBT0 cbt0_b VREF VSS cdc_cbase_trimsw
xtrim1 trim1 PS1 PS2 CBT1 cbt1_b VREF VSS cdc_cbase_trimsw
xtrim2 trim2 PS1 PS2 CBT2 cbt2_b VREF VSS cdc_cbase_trimsw
xtrim3 trim3 PS1 PS2 CBT3 cbt3_b VREF VSS cdc_cbase_trimsw
xtrim4 trim4 PS1 PS2 CBT4 cbt4_b VREF VSS cdc_cbase_trimsw
xtrim5 trim5 PS1 PS2 CBT5 cbt5_b VREF VSS cdc_cbase_trimsw

* top switches: NINT in PS2 when selected, otherwise VREF
xselb0 sel0_b SEL0 VDD VSS sg13g2_inv_1
xselb1 sel1_b SEL1 VDD VSS sg13g2_inv_1
xselb2 sel2_b SEL2 VDD VSS sg13g2_inv_1
xselb3 sel3_b SEL3 VDD VSS sg13g2_inv_1
xtop0 top0 NINT VREF PS1 PS2 VDD VSS VSS cdc_cbase_topsw1
xtop1 top1 NINT VREF PS1 PS2 SEL0 sel0_b VSS cdc_cbase_topsw1
xtop2 top2 NINT VREF PS1 PS2 SEL1 sel1_b VSS cdc_cbase_topsw1
xtop3 top3 NINT VREF PS1 PS2 SEL2 sel2_b VSS cdc_cbase_topsw2
xtop4 top4 NINT VREF PS1 PS2 SEL3 sel3_b VSS cdc_cbase_topsw4

* sensor: CS to VSS in PS1, to NINT in PS2 through a T whose middle rests at VREF, so that the
* switch on NINT never has VSS under it during the count. The switch on NINT closes after and
* opens after the one on CS: its channel charge then comes from and goes back to NINT alone
* instead of following the sensor, which would move the pedestal with Cs.
xmcsl CS ps1_cs VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcs1 CS PS2 csmid VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcs2 NINT ps2_cs csmid VSS sg13_hv_nmos w=24u l=0.45u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  $ 6 kOhm at slow with xmcs1
xmcsr csmid PS1 VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The switch that grounds CS and the one that joins the sensor to NINT get gate edges of some
* 20 ns from weak inverters. The kit pad's ESD diode stalls ngspice when CS moves in under a
* nanosecond, and a slow edge also puts less switching charge onto the sensor line.
xps1b ps1_b PS1 VDD VSS sg13g2_inv_1
xps2b ps2_b PS2 VDD VSS sg13g2_inv_1
xslow1p ps1_cs ps1_b VDD VDD sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslow1n ps1_cs ps1_b VSS VSS sg13_lv_nmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslow2p ps2_cs ps2_b VDD VDD sg13_lv_pmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xslow2n ps2_cs ps2_b VSS VSS sg13_lv_nmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire
cw_nint NINT VSS 10f
cw_cs CS VSS 15f
cw_bot bot VSS 40f
.ends cdc_cbase

* The select switch sits on the unit's side, so that the switch on NINT has VREF under it while
* the unit rests. The switch on NINT is thick-oxide: an off lv NMOS with its drain on NINT near
* 1.1 V loses about 6 pA/um to the bulk at the fast corner whatever its source does, the hv
* NMOS a few fA. Its width follows the unit's capacitance, since it is near threshold at slow.
.subckt cdc_cbase_topsw1 TOP NINT VREF PS1 PS2 SEL SEL_B VSS
xmr TOP PS1 VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrs TOP SEL_B VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms TOP SEL mid VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn NINT PS2 mid VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cdc_cbase_topsw1

.subckt cdc_cbase_topsw2 TOP NINT VREF PS1 PS2 SEL SEL_B VSS
xmr TOP PS1 VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrs TOP SEL_B VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms TOP SEL mid VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn NINT PS2 mid VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends cdc_cbase_topsw2

.subckt cdc_cbase_topsw4 TOP NINT VREF PS1 PS2 SEL SEL_B VSS
xmr TOP PS1 VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrs TOP SEL_B VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms TOP SEL mid VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn NINT PS2 mid VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
.ends cdc_cbase_topsw4

.subckt cdc_cbase_trimsw TRIM PS1 PS2 BIT BIT_B VREF VSS
xml TRIM PS1 mid VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlb mid BIT VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmh TRIM PS2 VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhb TRIM BIT_B VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cdc_cbase_trimsw
