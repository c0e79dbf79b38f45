V-to-I loop stability and operating point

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

* LOOP
* vfb is 0 V except in the output-swing sweep, where it pulls INN below node S.
* The loop formula below needs the plus side of vinj and the injected current both on GATE.
xamp vdd 0 vref inn out ibop en enb vi_opamp
vfb s inn dc 0
vinj gate out dc 0 ac 0
iinj 0 gate dc 0 ac 0
xstage vdd 0 vssr gate s nodea ibop ibbuf ibhelper ibvcas en enb vi_stage
xstart vdd 0 ibop ibreplica ibvcas en start_bias
xvcas vdd 0 ibvcas vcas en enb vcas_bias

* LOADS
vssr vssr 0 0
vnodea nodea 0 1.25
xmbuf ibbuf ibbuf 0 0 sg13_hv_nmos w=4u l=2u
xmhelper ibhelper ibhelper 0 0 sg13_hv_nmos w=4u l=2u
xpre vdd 0 nodea 0 ibreplica 0 preb nodea_precharge

.control
set num_threads=1
save all

* OPERATING POINT
op
let iref_ua = i(vnodea) * 1e6
print iref_ua
let mirror_error_pct = (i(vnodea) / i(vssr) - 1) * 100
print mirror_error_pct
print v(gate) v(s) v(xstage.dbot) v(xstage.dtop) v(vcas) v(ibop)

* TIAN PROBE
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 10 1g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
let v1 = ac1.v(gate)
let i1 = ac1.i(vinj)
let v2 = ac2.v(gate)
let i2 = ac2.i(vinj)
let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let loopdb = db(loop)
let loopph = cph(loop) * 180 / pi
let freq = real(ac2.frequency)
let npoints = length(loopdb)
let k = 0
let found = 0
while k < npoints - 1
  if found = 0
    if loopdb[k] >= 0
      if loopdb[k + 1] < 0
        let frac = loopdb[k] / (loopdb[k] - loopdb[k + 1])
        let ugf_hz = freq[k] * (freq[k + 1] / freq[k]) ^ frac
        let pm_deg = 180 + loopph[k] + frac * (loopph[k + 1] - loopph[k])
        let found = 1
      end
    end
  end
  let k = k + 1
end
let dc_gain_db = loopdb[0]
print dc_gain_db
if found = 1
  print pm_deg ugf_hz
else
  echo "no unity-gain crossing found"
end

* OUTPUT SWING
dc vfb 0 1.5 0.05
let opamp_out_max_v = vecmax(v(out))
print opamp_out_max_v
.endc
