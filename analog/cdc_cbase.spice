* Every unit is 0.89 of its nominal value plus four trim capacitors of 1.55%, 3.1%, 6.2% and
* 12.4%, so CBTRIM spans 0.89 to 1.12 of nominal in steps of 1.55%. All units share one bottom
* node and the trim capacitors of one weight share theirs: a unit whose top stays at VREF moves
* no charge however its bottom is driven, so only the top switches follow SEL.

.subckt cdc_cbase VDD VSS VREF CS NINT PS1 PS2 SEL0 SEL1 SEL2 SEL3 CBT0 CBT1 CBT2 CBT3

* base 5 pF and pad compensation, always selected
xc0a top0 bot cap_cmim w=38.46u l=38.46u
xc0b top0 bot cap_cmim w=38.46u l=38.46u
xc0t0 top0 trim0 cap_cmim w=7.13u l=7.13u
xc0t1 top0 trim1 cap_cmim w=10.11u l=10.11u
xc0t2 top0 trim2 cap_cmim w=14.32u l=14.32u
xc0t3 top0 trim3 cap_cmim w=20.28u l=20.28u
* the kit's analog pad loads CS with about 0.26 pF at 0.15 V, which the sensor switches sample with Cs
xcpad top0 bot cap_cmim w=13.11u l=13.11u

* 2.75 pF unit
xc1a top1 bot cap_cmim w=40.34u l=40.34u
xc1t0 top1 trim0 cap_cmim w=5.28u l=5.28u
xc1t1 top1 trim1 cap_cmim w=7.49u l=7.49u
xc1t2 top1 trim2 cap_cmim w=10.61u l=10.61u
xc1t3 top1 trim3 cap_cmim w=15.02u l=15.02u

* 5.5 pF unit
xc2a top2 bot cap_cmim w=40.34u l=40.34u
xc2b top2 bot cap_cmim w=40.34u l=40.34u
xc2t0 top2 trim0 cap_cmim w=7.49u l=7.49u
xc2t1 top2 trim1 cap_cmim w=10.61u l=10.61u
xc2t2 top2 trim2 cap_cmim w=15.02u l=15.02u
xc2t3 top2 trim3 cap_cmim w=21.27u l=21.27u

* 11 pF unit
xc3a top3 bot cap_cmim w=46.59u l=46.59u
xc3b top3 bot cap_cmim w=46.59u l=46.59u
xc3c top3 bot cap_cmim w=46.59u l=46.59u
xc3t0 top3 trim0 cap_cmim w=10.61u l=10.61u
xc3t1 top3 trim1 cap_cmim w=15.02u l=15.02u
xc3t2 top3 trim2 cap_cmim w=21.27u l=21.27u
xc3t3 top3 trim3 cap_cmim w=30.1u l=30.1u

* 22 pF unit
xc4a top4 bot cap_cmim w=46.59u l=46.59u
xc4b top4 bot cap_cmim w=46.59u l=46.59u
xc4c top4 bot cap_cmim w=46.59u l=46.59u
xc4d top4 bot cap_cmim w=46.59u l=46.59u
xc4e top4 bot cap_cmim w=46.59u l=46.59u
xc4f top4 bot cap_cmim w=46.59u l=46.59u
xc4t0 top4 trim0 cap_cmim w=15.02u l=15.02u
xc4t1 top4 trim1 cap_cmim w=21.27u l=21.27u
xc4t2 top4 trim2 cap_cmim w=30.1u l=30.1u
xc4t3 top4 trim3 cap_cmim w=42.59u l=42.59u

* shared bottom: VSS in PS1, VREF in PS2 (about 33 pF, so wide)
xmbotl bot PS1 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboth bot PS2 VREF VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* trim bottoms: follow the shared bottom when the bit is set, else sit at VREF
xtrimb0 cbt0_b CBT0 VDD VSS sg13g2_inv_1
xtrimb1 cbt1_b CBT1 VDD VSS sg13g2_inv_1
xtrimb2 cbt2_b CBT2 VDD VSS sg13g2_inv_1
xtrimb3 cbt3_b CBT3 VDD VSS sg13g2_inv_1
xtrim0 trim0 PS1 PS2 CBT0 cbt0_b VREF VSS cdc_cbase_trimsw
xtrim1 trim1 PS1 PS2 CBT1 cbt1_b VREF VSS cdc_cbase_trimsw
xtrim2 trim2 PS1 PS2 CBT2 cbt2_b VREF VSS cdc_cbase_trimsw
xtrim3 trim3 PS1 PS2 CBT3 cbt3_b VREF VSS cdc_cbase_trimsw

* top switches: NINT in PS2 when selected, otherwise VREF
xselb0 sel0_b SEL0 VDD VSS sg13g2_inv_1
xselb1 sel1_b SEL1 VDD VSS sg13g2_inv_1
xselb2 sel2_b SEL2 VDD VSS sg13g2_inv_1
xselb3 sel3_b SEL3 VDD VSS sg13g2_inv_1
xtop0 top0 NINT VREF PS1 PS2 VDD VSS VSS cdc_cbase_topsw
xtop1 top1 NINT VREF PS1 PS2 SEL0 sel0_b VSS cdc_cbase_topsw
xtop2 top2 NINT VREF PS1 PS2 SEL1 sel1_b VSS cdc_cbase_topsw
xtop3 top3 NINT VREF PS1 PS2 SEL2 sel2_b VSS cdc_cbase_topsw
xtop4 top4 NINT VREF PS1 PS2 SEL3 sel3_b VSS cdc_cbase_topsw

* sensor: CS to VSS in PS1, to NINT in PS2 through a T whose middle rests at VREF, so that the
* switch on NINT never has VSS under it during the count
xmcsl CS ps1_cs VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcs1 CS ps2_cs csmid VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcs2 csmid PS2 NINT VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcsr csmid PS1 VREF VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The switches at CS get gate edges of some 20 ns from weak inverters. The kit pad's ESD diode
* stalls ngspice when CS moves in under a nanosecond, and a slow edge also puts less switching
* charge onto the sensor line.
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

* the select switch sits on the unit's side, so that the switch on NINT has VREF under it while
* the unit rests
.subckt cdc_cbase_topsw TOP NINT VREF PS1 PS2 SEL SEL_B VSS
xmr TOP PS1 VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrs TOP SEL_B VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms TOP SEL mid VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn mid PS2 NINT VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cdc_cbase_topsw

.subckt cdc_cbase_trimsw TRIM PS1 PS2 BIT BIT_B VREF VSS
xml TRIM PS1 mid VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlb mid BIT VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmh TRIM PS2 VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhb TRIM BIT_B VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cdc_cbase_trimsw
