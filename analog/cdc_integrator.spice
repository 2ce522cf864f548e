* NINT is the MIM top plate, so the bottom plate's parasitic sits on the driven plate A.

.subckt cdc_integrator VDD VSS VREF NINT INM OUTA PLATEA NRST ARST INTEG INTEG_B HOLD_B

* Cint 12 pF as four 3 pF plates
xcint1 NINT PLATEA cap_cmim w=44.67u l=44.67u
xcint2 NINT PLATEA cap_cmim w=44.67u l=44.67u
xcint3 NINT PLATEA cap_cmim w=44.67u l=44.67u
xcint4 NINT PLATEA cap_cmim w=44.67u l=44.67u

* NINT's switches are thick-oxide because NINT floats up to 1 V above VREF through the count
* and its leakage is counted; an lv NMOS leaked several pA each at the fast corner.

* NINT to VREF in reset and while parked
xmnrst NINT NRST VREF VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OTA input to NINT; it carries no current, and INM is X in discharge
xmint NINT INTEG INM VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* plate A: VREF in reset, OTA output while integrating, VDD in discharge
xmarst PLATEA ARST VREF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoutn PLATEA INTEG OUTA VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoutp PLATEA INTEG_B OUTA VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhold PLATEA HOLD_B VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire
cw_nint NINT VSS 20f
cw_platea PLATEA VSS 20f
cw_inm INM VSS 5f
.ends cdc_integrator
