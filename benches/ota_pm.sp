OTA loop phase margin in the integrating and discharge configurations

.param boost=1 phi1=0 xsink=20n

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vrefs vrefs 0 0.3
rref vrefs vref 1k

* static switch phases, each through 1 kOhm
vhigh high_s 0 {vdd}
vboost boost_s 0 {boost*vdd}
vboostb boost_bs 0 {(1-boost)*vdd}
rboost boost_s boost 1k
rboostb boost_bs boost_b 1k
rinteg high_s integ 1k
rhold high_s hold_b 1k
vps1 ps1_s 0 {phi1*vdd}
vps2 ps2_s 0 {(1-phi1)*vdd}
rps1 ps1_s ps1 1k
rps2 ps2_s ps2 1k
rfollowb high_s follow_b 1k
rsel3 high_s sel3 1k
rcbt5 high_s cbt5 1k
rtrim3 high_s trim3 1k
rnrst high_s nrst 1k
rfollow high_s follow 1k
rpd2 high_s pd2 1k
rboostoff 0 boost_off 1k
rboostoffb high_s boost_off_b 1k

* integrating: setting 8, sensor 31 pF with its series resistance; sample phase 2 with and without
* boost, then phase 1 with the sensor and bank off NINT and the boost off
rsensor cs sensor 1k
csensor sensor 0 31p
xbias vdd vddh 0 boost boost_b ibn_ota ibn_bst ibn_cas cdc_bias
xcbase vdd 0 vref cs nint ps1 ps2 0 0 0 sel3 0 0 0 0 0 cbt5 cdc_cbase
xintegrator vdd 0 vref nint inm loop platea 0 0 integ 0 hold_b cdc_integrator
xcomparator vdd 0 nint platea 0 comp cdc_comparator
xlevels vdd vddh 0 0 follow_b 0 0 0 trim3 follow_h trh0 trh1 trh2 trh3 trl0 trl1 trl2 trl3
+ cdc_levels
xcore vdd vddh 0 vref inm amp nint x fg 0 follow_b follow_h 0 0 0 boost ibn_ota ibn_bst ibn_cas
+ trh0 trh1 trh2 trh3 trl0 trl1 trl2 trl3 cdc_core

* loop-break probe (measurement only): series voltage and shunt current injection at OUTA
vprobe loop amp dc 0 ac 0
iprobe 0 amp dc 0 ac 0

* dc feedback for the operating point only, since Cint blocks dc; open at every analysed frequency
lbias loop bias 1e12
vbias bias nint 0.2

* the operating point fails with the bias reference in place unless every node has a weak path
* to ground; 1e13 Ohm is far above Cint's impedance at the lowest frequency analysed
.options rshunt=1e13

* starting guesses for the dc loops, on the cells' pins only
.nodeset v(nint)=0.3 v(inm)=0.3 v(amp)=0.5 v(loop)=0.5 v(ibn_cas)=2.166 v(ibn_ota)=0.93
+ v(ibn_bst)=0.8 v(inm2)=0.3 v(x2)=0.3 v(fg2)=0.52 v(outa2)=0.52 v(nint2)=0.3 v(ibn_cas2)=2.166
+ v(ibn_ota2)=0.93 v(ibn_bst2)=1.2

* discharge: NINT parked at VREF, plate A at VDD, Cref on X, packet current forced at X
xbias2 vdd vddh 0 boost_off boost_off_b ibn_ota2 ibn_bst2 ibn_cas2 cdc_bias
xintegrator2 vdd 0 vref nint2 inm2 outa2 platea2 nrst 0 0 high_s 0 cdc_integrator
xcomparator2 vdd 0 nint2 platea2 0 comp2 cdc_comparator

xlevels2 vdd vddh 0 follow 0 0 0 0 trim3 follow_h2 trh20 trh21 trh22 trh23 trl20 trl21 trl22
+ trl23 cdc_levels

* the loop from X to the OTA input is opened at the cell's pins: XLINK is off and the probe joins
* X to INM outside the cell
xcore2 vdd vddh 0 vref inm2 outa2 nint2 x2 fg2 follow 0 follow_h2 0 0 pd2 boost_off ibn_ota2
+ ibn_bst2 ibn_cas2 trh20 trh21 trh22 trh23 trl20 trl21 trl22 trl23 cdc_core
vprobe2 inm2 x2 dc 0 ac 0
iprobe2 0 x2 dc 0 ac 0
isink x2 0 {xsink}

.control
set num_threads=1
let missing = 0
let pm_integrating = 1e3
let pm_discharge = 1e3
let k = 0
while k < 6
  if k = 0
    set tag = integrating_boost
    set probe = vprobe
    set inject = iprobe
    set out = amp
    set in = loop
  end
  if k = 1
    alterparam boost=0
    set tag = integrating_normal
  end
  if k = 2
    alterparam phi1=1
    set tag = integrating_phi1
  end
  if k = 3
    alterparam xsink=10n
    set tag = discharge_10na
    set probe = vprobe2
    set inject = iprobe2
    set out = x2
    set in = inm2
  end
  if k = 4
    alterparam xsink=20n
    set tag = discharge_20na
  end
  if k = 5
    alterparam xsink=40n
    set tag = discharge_40na
  end
  if k > 0
    reset
  end
  alter $probe ac=1
  alter $inject ac=0
  ac dec 20 10 100meg
  let tv = -v($out)/v($in)
  set vplot = $curplot
  alter $probe ac=0
  alter $inject ac=1
  ac dec 20 10 100meg
  let iload = -i($probe)
  let ti = -(iload-1)/iload
  let tloop = ({$vplot}.tv*ti-1)/({$vplot}.tv+ti+2)
  let tdb = db(tloop)
  let tdeg = 180/pi*cph(tloop)
  alter $inject ac=0

  let ugf = -1
  let phase = -1e3
  meas ac ugf when tdb=0 fall=1
  meas ac phase find tdeg at=ugf
  if ugf < 0 | phase < -999
    let missing = missing + 1
    echo "measure failed: $tag"
  else
    let pm = 180 + phase
    let ugf_khz = ugf/1e3
    echo "pm_$tag = $&pm"
    echo "ugf_khz_$tag = $&ugf_khz"
    if k < 3
      if pm < pm_integrating
        let pm_integrating = pm
      end
    else
      if pm < pm_discharge
        let pm_discharge = pm
      end
    end
  end
  let k = k + 1
end

if missing = 0
  echo "pm_integrating_deg = $&pm_integrating"
  echo "pm_discharge_deg = $&pm_discharge"
end
.endc

.end
