comparator bench: offset, energy, kickback and decision time of cdc_comparator

.param tau = {1meg * 12.014p}
.param dv = 0.2m
.param tstep = 1u
.param jump = {tau * 2 * dv / tstep}
.param ramp_lo = -1.2m
.param ramp_hi = 1.2m
.param tramp = 128u
.param slew = {tau * (ramp_hi - ramp_lo) / tramp}

* supplies
vsup vdd 0 {vdd}
vcmp vddc 0 {vdd}
vgnd vss 0 0

* strobe through the drivers' buffer
vstrobe strobe_in vss pwl(0 0 4u 0 4.02u {vdd} 7.82u {vdd} 7.84u 0 12u 0) r=4u
xstrobe strobe strobe_in vdd vss sg13g2_buf_2
* clock pin current probe
vclk strobe clk 0

* plate a held at vdd through the integrator's pmos switch
vinn inn_src vss {vdd}
xhold inn vss inn_src inn_src sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw_platea inn vss 20f

* nint on cint, whose other plate is plate a as in the converter, so that a kick on plate a
* reaches nint too; the source is shaped so that nint steps in 1 us and then ramps linearly
vinp inp_src vss pwl(
+ 0 {vdd - dv}
+ 16.5u {vdd - dv}   16.51u {vdd - dv + jump}   17.5u {vdd + dv + jump}   17.51u {vdd + dv}
+ 40.5u {vdd + dv}   40.51u {vdd + dv - jump}   41.5u {vdd - dv - jump}   41.51u {vdd - dv}
+ 64.5u {vdd - dv}   64.51u {vdd - dv + tau * (ramp_lo + dv) / tstep}
+ 65.5u {vdd + ramp_lo + tau * (ramp_lo + dv) / tstep}
+ 65.51u {vdd + ramp_lo + slew}
+ 193.5u {vdd + ramp_hi + slew} )
rinp inp_src nint 1meg
xnint nint inn cap_cmim w=89.44u l=89.44u
* inp pin current probe
vkick nint inp 0

* time-step guard: breakpoints every 2 ns through the first 400 ns of each strobe, because
* longer gear steps damp the latch regeneration and leave it falsely metastable
vguard guard vss pwl(
+ 0 0   4u 0   4.002u 1   4.004u 0   4.006u 1   4.008u 0   4.010u 1   4.012u 0   4.014u 1   4.016u 0
+ 4.018u 1   4.020u 0   4.022u 1   4.024u 0   4.026u 1   4.028u 0   4.030u 1   4.032u 0   4.034u 1   4.036u 0
+ 4.038u 1   4.040u 0   4.042u 1   4.044u 0   4.046u 1   4.048u 0   4.050u 1   4.052u 0   4.054u 1   4.056u 0
+ 4.058u 1   4.060u 0   4.062u 1   4.064u 0   4.066u 1   4.068u 0   4.070u 1   4.072u 0   4.074u 1   4.076u 0
+ 4.078u 1   4.080u 0   4.082u 1   4.084u 0   4.086u 1   4.088u 0   4.090u 1   4.092u 0   4.094u 1   4.096u 0
+ 4.098u 1   4.100u 0   4.102u 1   4.104u 0   4.106u 1   4.108u 0   4.110u 1   4.112u 0   4.114u 1   4.116u 0
+ 4.118u 1   4.120u 0   4.122u 1   4.124u 0   4.126u 1   4.128u 0   4.130u 1   4.132u 0   4.134u 1   4.136u 0
+ 4.138u 1   4.140u 0   4.142u 1   4.144u 0   4.146u 1   4.148u 0   4.150u 1   4.152u 0   4.154u 1   4.156u 0
+ 4.158u 1   4.160u 0   4.162u 1   4.164u 0   4.166u 1   4.168u 0   4.170u 1   4.172u 0   4.174u 1   4.176u 0
+ 4.178u 1   4.180u 0   4.182u 1   4.184u 0   4.186u 1   4.188u 0   4.190u 1   4.192u 0   4.194u 1   4.196u 0
+ 4.198u 1   4.200u 0   4.202u 1   4.204u 0   4.206u 1   4.208u 0   4.210u 1   4.212u 0   4.214u 1   4.216u 0
+ 4.218u 1   4.220u 0   4.222u 1   4.224u 0   4.226u 1   4.228u 0   4.230u 1   4.232u 0   4.234u 1   4.236u 0
+ 4.238u 1   4.240u 0   4.242u 1   4.244u 0   4.246u 1   4.248u 0   4.250u 1   4.252u 0   4.254u 1   4.256u 0
+ 4.258u 1   4.260u 0   4.262u 1   4.264u 0   4.266u 1   4.268u 0   4.270u 1   4.272u 0   4.274u 1   4.276u 0
+ 4.278u 1   4.280u 0   4.282u 1   4.284u 0   4.286u 1   4.288u 0   4.290u 1   4.292u 0   4.294u 1   4.296u 0
+ 4.298u 1   4.300u 0   4.302u 1   4.304u 0   4.306u 1   4.308u 0   4.310u 1   4.312u 0   4.314u 1   4.316u 0
+ 4.318u 1   4.320u 0   4.322u 1   4.324u 0   4.326u 1   4.328u 0   4.330u 1   4.332u 0   4.334u 1   4.336u 0
+ 4.338u 1   4.340u 0   4.342u 1   4.344u 0   4.346u 1   4.348u 0   4.350u 1   4.352u 0   4.354u 1   4.356u 0
+ 4.358u 1   4.360u 0   4.362u 1   4.364u 0   4.366u 1   4.368u 0   4.370u 1   4.372u 0   4.374u 1   4.376u 0
+ 4.378u 1   4.380u 0   4.382u 1   4.384u 0   4.386u 1   4.388u 0   4.390u 1   4.392u 0   4.394u 1   4.396u 0
+ 4.398u 1   4.400u 0   12u 0 ) r=4u
rguard guard vss 1meg

* device under test, loaded by the controller pin
xdut vddc vss inp inn clk out cdc_comparator
cw_out out vss 5f
xload load_y out vdd vss sg13g2_inv_1

.options method=gear reltol=1e-4
.tran 10n 193u

.control
set num_threads=1
run

let sentinel = -1e30
let failed = 0
meas tran vdd_level avg v(vdd) from=1u to=3u
let half = vdd_level / 2
let vdiff = v(inp) - v(inn)
let qinp = integ(-i(vkick))
let qvdd = integ(-i(vcmp))
let qclk = integ(i(vclk))

* decisions at 0.2 mV overdrive, cycles 2 to 4 above inn and 5 to 7 below
let decision_errors = 0
let k = 2
while k < 8
  let tfall = 7.7u + 8u * k
  let out_k = sentinel
  meas tran out_k find v(out) at=$&tfall
  if out_k = sentinel
    let failed = failed + 1
  end
  if k < 5
    if out_k < half
      let decision_errors = decision_errors + 1
    end
  else
    if out_k > half
      let decision_errors = decision_errors + 1
    end
  end
  let k = k + 1
end

* decision time on the flips of cycles 2 and 5
let t_rise = sentinel
let t_out_rise = sentinel
let t_fall = sentinel
let t_out_fall = sentinel
meas tran t_rise when v(clk)=$&half rise=1 from=19u
meas tran t_out_rise when v(out)=$&half rise=1 from=19u
meas tran t_fall when v(clk)=$&half rise=1 from=43u
meas tran t_out_fall when v(out)=$&half fall=1 from=43u
if t_rise = sentinel | t_out_rise = sentinel | t_fall = sentinel | t_out_fall = sentinel
  let failed = failed + 1
end
* both flips must land inside their own strobe
if t_out_rise - t_rise > 3.8u | t_out_fall - t_fall > 3.8u
  let failed = failed + 1
end
let decision_ns = 1e9 * (t_out_rise - t_rise)
if t_out_fall - t_fall > t_out_rise - t_rise
  let decision_ns = 1e9 * (t_out_fall - t_fall)
end

* energy of a steady cycle (3) and of the two flips (2 and 5), clock pin included
let energy_fj = 0
let energy_vdd_fj = 0
let energy_clk_fj = 0
foreach start 18u 26u 42u
  let tstart = $start
  let tstop = tstart + 8u
  let q0 = sentinel
  let q1 = sentinel
  let c0 = sentinel
  let c1 = sentinel
  meas tran q0 find qvdd at=$&tstart
  meas tran q1 find qvdd at=$&tstop
  let tclk = tstart + 4u
  meas tran c0 find qclk at=$&tstart
  meas tran c1 find qclk at=$&tclk
  if q0 = sentinel | q1 = sentinel | c0 = sentinel | c1 = sentinel
    let failed = failed + 1
  end
  let e_vdd = 1e15 * vdd_level * (q1 - q0)
  let e_clk = 1e15 * vdd_level * (c1 - c0)
  if e_vdd + e_clk > energy_fj
    let energy_fj = e_vdd + e_clk
    let energy_vdd_fj = e_vdd
    let energy_clk_fj = e_clk
  end
end

* static supply current with the strobe low
let static_na = sentinel
meas tran static_na avg i(vcmp) from=25u to=27.5u
if static_na = sentinel
  let failed = failed + 1
end
let static_na = -1e9 * static_na

* kickback: charge through the inp pin over the whole steady cycle 3, and its peak within it
let k0 = sentinel
let k1 = sentinel
let kmax = sentinel
let kmin = sentinel
meas tran k0 find qinp at=26u
meas tran k1 find qinp at=34u
meas tran kmax max qinp from=26u to=34u
meas tran kmin min qinp from=26u to=34u
if k0 = sentinel | k1 = sentinel | kmax = sentinel | kmin = sentinel
  let failed = failed + 1
end
let kickback_fc = 1e15 * (k1 - k0)
let kickback_peak_fc = 1e15 * (kmax - k0)
if k0 - kmin > kmax - k0
  let kickback_peak_fc = 1e15 * (kmin - k0)
end

* offset from the ramp, cycles 8 to 23
let ncycles = 16
let vd = vector(ncycles)
let outs = vector(ncycles)
let k = 0
while k < ncycles
  let trise = 4u + 8u * (k + 8) - 50n
  let tfall = 7.7u + 8u * (k + 8)
  let vd_k = sentinel
  let out_k = sentinel
  meas tran vd_k find vdiff at=$&trise
  meas tran out_k find v(out) at=$&tfall
  if vd_k = sentinel | out_k = sentinel
    let failed = failed + 1
  end
  let vd[k] = vd_k
  let outs[k] = out_k
  let k = k + 1
end
let ramp_flips = 0
let offset_mv = sentinel
let k = 1
while k < ncycles
  if outs[k] > half & outs[k - 1] < half
    let ramp_flips = ramp_flips + 1
    let offset_mv = 500 * (vd[k] + vd[k - 1])
  end
  if outs[k] < half & outs[k - 1] > half
    let ramp_flips = ramp_flips + 1
  end
  let k = k + 1
end
if offset_mv = sentinel
  let failed = failed + 1
end

if failed > 0
  echo error: $&failed measures found no value, no figures printed
else
  echo offset_mv = $&offset_mv
  echo ramp_flips = $&ramp_flips
  echo decision_errors = $&decision_errors
  echo decision_ns = $&decision_ns
  echo energy_fj = $&energy_fj
  echo energy_vdd_fj = $&energy_vdd_fj
  echo energy_clk_fj = $&energy_clk_fj
  echo static_na = $&static_na
  echo kickback_fc = $&kickback_fc
  echo kickback_peak_fc = $&kickback_peak_fc
end
.endc

.end
