.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

.subckt cdc_mirror VDD VDDH VSS MIN OUT IBN_CAS TRIM0 TRIM1 TRIM2 TRIM3

* cascode bias stack
Xmp_cas_low CASM CASM VDDH VDDH sg13_hv_pmos w=4.8u l=1.2u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
Xmp_cas_high IBN_CAS IBN_CAS CASM VDDH sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input units
Xmp_in0 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in1 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in2 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in3 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in4 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in5 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in6 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in7 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in8 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in9 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in10 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in11 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in12 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in13 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in14 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in15 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in16 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in17 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in18 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in19 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in20 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in21 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in22 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in23 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in24 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in25 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in26 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in27 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in28 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in29 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in30 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in31 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in32 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in33 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in34 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in35 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in36 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in37 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in38 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in39 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in40 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in41 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in42 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in43 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in44 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in45 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in46 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in47 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in48 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in49 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in50 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in51 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in52 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in53 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in54 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in55 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in56 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in57 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in58 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in59 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in60 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in61 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in62 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_in63 MIN MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* fixed output units
Xmp_out0 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out1 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out2 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out3 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out4 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out5 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out6 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out7 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out8 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out9 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out10 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out11 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out12 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out13 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out14 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out15 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out16 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out17 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out18 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out19 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out20 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out21 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out22 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_out23 DFIX MIN VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_cas_fix OUT IBN_CAS DFIX VDDH sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim bit 0
Xlevel0 VDD VDDH VSS TRIM0 TRH0 sg13g2_LevelUp
Xmn_inv0 TRL0 TRH0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_inv0 TRL0 TRH0 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_pass0 GATE0 TRL0 MIN VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_park0 GATE0 TRH0 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_trim0_0 DTRIM0 GATE0 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_cas_trim0 OUT IBN_CAS DTRIM0 VDDH sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim bit 1
Xlevel1 VDD VDDH VSS TRIM1 TRH1 sg13g2_LevelUp
Xmn_inv1 TRL1 TRH1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_inv1 TRL1 TRH1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_pass1 GATE1 TRL1 MIN VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_park1 GATE1 TRH1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_trim1_0 DTRIM1 GATE1 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_trim1_1 DTRIM1 GATE1 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_cas_trim1 OUT IBN_CAS DTRIM1 VDDH sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim bit 2
Xlevel2 VDD VDDH VSS TRIM2 TRH2 sg13g2_LevelUp
Xmn_inv2 TRL2 TRH2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_inv2 TRL2 TRH2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_pass2 GATE2 TRL2 MIN VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_park2 GATE2 TRH2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_trim2_0 DTRIM2 GATE2 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_trim2_1 DTRIM2 GATE2 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_trim2_2 DTRIM2 GATE2 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_trim2_3 DTRIM2 GATE2 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_cas_trim2 OUT IBN_CAS DTRIM2 VDDH sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim bit 3
Xlevel3 VDD VDDH VSS TRIM3 TRH3 sg13g2_LevelUp
Xmn_inv3 TRL3 TRH3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_inv3 TRL3 TRH3 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_pass3 GATE3 TRL3 MIN VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_park3 GATE3 TRH3 VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp_trim3_0 DTRIM3 GATE3 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_trim3_1 DTRIM3 GATE3 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_trim3_2 DTRIM3 GATE3 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_trim3_3 DTRIM3 GATE3 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_trim3_4 DTRIM3 GATE3 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_trim3_5 DTRIM3 GATE3 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_trim3_6 DTRIM3 GATE3 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_trim3_7 DTRIM3 GATE3 VDDH VDDH sg13_hv_pmos w=1.2u l=1.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xmp_cas_trim3 OUT IBN_CAS DTRIM3 VDDH sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire
cw_min MIN VSS 20f
cw_cas IBN_CAS VSS 10f

.ends cdc_mirror
