zarva-ladder vi_loop: V-to-I loop stability at the run-time and start-up bias, and the op-amp's swing

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrefsrc refsrc 0 {vref}
rref refsrc vref 1k
vensrc ensrc 0 {vdd}
ren ensrc en 1k
venbsrc enbsrc 0 0
renb enbsrc enb 1k
vprebsrc prebsrc 0 {vdd}
rpreb prebsrc preb 1k
vboostbsrc boostbsrc 0 {vdd}
rboostb boostbsrc boostb 1k

* LOOP
* vfb is 0 V except in the output-swing sweep, where it pulls INN below node S.
* The loop formula below needs the plus side of vinj and the injected current both on GATE.
xamp vdd 0 vref inn out ibop en enb sense vi_opamp
vfb s inn dc 0
vinj gate out dc 0 ac 0
iinj 0 gate dc 0 ac 0
xstage vdd 0 vssr gate s nodea ibop ibbuf ibhelper ibvcas en enb vi_stage
xstart vdd 0 ibop ibreplica ibvcas pbias en boostb preb start_bias
xvcas vdd 0 ibvcas vcas en enb vcas_bias

* LOADS
vssr vssr 0 0
vnodea nodea 0 1.25
xmbuf ibbuf ibbuf 0 0 sg13_hv_nmos w=4u l=2u
xmhelper ibhelper ibhelper 0 0 sg13_hv_nmos w=4u l=2u
xpre vdd 0 nodea 0 ibreplica 0 preb nodea_precharge
xready vdd 0 vddl pbias ibhelper sense en bias_ok bias_ready

.control
set num_threads=1
save all

* RUN STATE, THEN THE START-UP BIAS
* The row's margin is the run-time one, with the start bias at its trickle; the
* margin with BOOST high is printed beside it.
* State 0 is RUN, state 1 BOOST high.
foreach state 0 1
  if $state = 1
    alter vboostbsrc dc=0
  end

  * OPERATING POINT
  op
  if $state = 0
    let iref_ua = i(vnodea) * 1e6
    let mirror_error_pct = (i(vnodea) / i(vssr) - 1) * 100
    print iref_ua mirror_error_pct
    print v(gate) v(s) v(xstage.dbot) v(xstage.dtop) v(vcas) v(ibop)
  end

  * TIAN PROBE
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10 1g
  set voltage_run = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10 1g
  let v1 = {$voltage_run}.v(gate)
  let i1 = {$voltage_run}.i(vinj)
  let v2 = v(gate)
  let i2 = i(vinj)
  let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let loopdb = db(loop)
  let loopph = cph(loop) * 180 / pi
  let freq = real(frequency)
  let npoints = length(loopdb)
  let k = 0
  let found = 0
  while k < npoints - 1
    if found = 0
      if loopdb[k] >= 0
        if loopdb[k + 1] < 0
          let frac = loopdb[k] / (loopdb[k] - loopdb[k + 1])
          let ugf_hz = freq[k] * (freq[k + 1] / freq[k]) ^ frac
          let margin = 180 + loopph[k] + frac * (loopph[k + 1] - loopph[k])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if found = 1
    if $state = 0
      let pm_deg = margin
      let dc_gain_db = loopdb[0]
      print pm_deg ugf_hz dc_gain_db
    else
      let pm_boost_deg = margin
      let ugf_boost_hz = ugf_hz
      print pm_boost_deg ugf_boost_hz
    end
  else
    echo "no unity-gain crossing found in state $state"
  end
  alter @iinj[acmag] = 0
end

* OUTPUT SWING
dc vfb 0 1.5 0.05
let opamp_out_max_v = vecmax(v(out))
print opamp_out_max_v
.endc
