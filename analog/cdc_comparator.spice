.subckt cdc_comparator VDD VSS INP INN CLK OUT

* strobe inverse for the tail reset
* thick-oxide, as is every device that sits off with the supply across it while idle: thin-oxide
* devices leak about 1 nA each at 70 C
xclkn clkb CLK VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclkp clkb CLK VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dynamic-bias preamp
* thick-oxide pair: no gate leakage onto nint, and its higher threshold leaves dp and dn room to
* fall with the pair saturated although both gates sit at vdd
xin1 dp INP src VSS sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xin2 dn INN src VSS sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* long thick-oxide switch limits the tail current to about 1 uA, so the source node steps only a
* little at the strobe; the pair then runs until the tail capacitor has charged up to its source
xsw src CLK tail VSS sg13_hv_nmos w=0.15u l=2.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrt tail clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpre1 dp CLK VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpre2 dn CLK VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* integration capacitors set the noise, the tail capacitor sets the common-mode drop; the tail
* capacitor's charge is most of the supply charge of a decision
xcp dp VSS cap_cmim w=3.7u l=3.7u
xcn dn VSS cap_cmim w=3.7u l=3.7u
xct tail VSS cap_cmim w=3.3u l=3.3u

* regenerative latch, started by the preamp tail as it charges up
xl1 p2 dn src2 VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xl2 n2 dp src2 VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* a long thin-oxide nmos leaks more than a short one (about 3 nA here at 70 C), so a short one
* on the strobe is stacked under it
xlt src2 tail lts VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xls lts CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln1 outp_b outn_b p2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln2 outn_b outp_b n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3 um length cuts the off device's leakage through the rest of the strobe sevenfold
xlp1 outp_b outn_b VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlp2 outn_b outp_b VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpre3 p2 CLK VDD VDD sg13_hv_pmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre4 n2 CLK VDD VDD sg13_hv_pmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre5 outp_b CLK VDD VDD sg13_hv_pmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpre6 outn_b CLK VDD VDD sg13_hv_pmos w=0.15u l=0.4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* set and reset nodes: the pmos gates and weak thick-oxide pull-downs are the only load on the
* latch outputs, so the load does not depend on the last decision; the pull-downs hold the idle
* node against pmos leakage when hot and draw little crowbar current on the slow falling edge
xsx sx outp_b VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrx rx outn_b VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsk sx outp_b VSS VSS sg13_hv_nmos w=0.15u l=2.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrk rx outn_b VSS VSS sg13_hv_nmos w=0.15u l=2.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* nor set-reset latch
xq1 q1 rx VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xq2 q qb q1 VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xq3 q rx VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xq4 q qb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqb1 qb1 sx VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqb2 qb q qb1 VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqb3 qb sx VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqb4 qb q VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffer
xon OUT qb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xop OUT qb VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads
cw_dp dp VSS 2f
cw_dn dn VSS 2f
cw_src src VSS 1f
cw_tail tail VSS 1f
cw_outp outp_b VSS 1f
cw_outn outn_b VSS 1f
cw_clkb clkb VSS 1f
cw_sx sx VSS 1f
cw_rx rx VSS 1f
cw_q q VSS 1f
cw_qb qb VSS 1f
cw_out OUT VSS 2f
.ends cdc_comparator
