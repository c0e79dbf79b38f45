zarva-ladder dump_loop: dump buffer loop gain at codes 0, 128 and 255, Tian probe
.include include/open_top.spi

* NO SHUNT
* The supply monitor's enable follows EN, as in the closed core: with its
* comparator held off, as the other DC benches hold it, the operating point at
* tt failed (design notes, "Mismatch operating points and the monitor's off
* state"). The operating point converges at every corner without a shunt, so
* code 0 is shown as the circuit is: at fast, with IOUT near VDD and no current in
* the load, the buffer's output stage sits in deep triode, the loop gain stays
* below unity and the bench says that there is no crossing there.

* CORE, LOOP CUT AT THE DUMP BUFFER OUTPUT
XDUT vdd 0 vddl vssr vref iout en_l 0 0 s0 s1 s2 s3 s4 s5 s6 b0 b1 b2 b3 b4 vdd_ok bias_ok
+ nodea nodea nodea base base gate gate dump_out dump
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4
+ iout iout iout iout iout iout iout iout iout iout iout iout
+ dump dump dump dump dump dump dump dump dump dump dump dump
+ en_h en_h zarva_ladder_core_open
VEN en_source 0 {vddl}
REN en_source en_l 1k
VPROBE dump dump_out DC 0 AC 1
IPROBE 0 dump DC 0 AC 0

* CODE: LOWER FOUR SEGMENTS AND THE REST
VLOW low_source 0 0
VHIGH high_source 0 0
RS0 low_source s0 1k
RS1 low_source s1 1k
RS2 low_source s2 1k
RS3 low_source s3 1k
RS4 high_source s4 1k
RS5 high_source s5 1k
RS6 high_source s6 1k
RB0 high_source b0 1k
RB1 high_source b1 1k
RB2 high_source b2 1k
RB3 high_source b3 1k
RB4 high_source b4 1k

.control
* The crossing is found by a bounded search, not a measure: at code 0 the
* loop gain can stay below unity, and then there is no margin to print.
* The logic level is read from the source itself, so no operating point of the
* whole core is spent on it.
let vddl_level = @VDDL[dc]
set vddl_volts = $&vddl_level

foreach code 0 128 255
  if $code > 0
    alter VLOW dc=$vddl_volts
  end
  if $code > 128
    alter VHIGH dc=$vddl_volts
  end

  * TIAN PROBE
  alter VPROBE acmag=1
  alter IPROBE acmag=0
  ac dec 10 1k 1g
  let vv = v(dump)
  let iv = i(VPROBE)
  set voltage_run = $curplot
  alter VPROBE acmag=0
  alter IPROBE acmag=1
  ac dec 10 1k 1g
  let d = 2 * ({$voltage_run}.iv * v(dump) - {$voltage_run}.vv * i(VPROBE)) + {$voltage_run}.vv + i(VPROBE)
  let loop = -1 / (1 - 1 / d)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let dc_gain_db = loop_db[0]
  print dc_gain_db

  * CROSSING
  let k = 0
  let found = 0
  while k < length(loop_db) - 1
    if found = 0
      if loop_db[k] >= 0
        if loop_db[k + 1] < 0
          let share = loop_db[k] / (loop_db[k] - loop_db[k + 1])
          let pm_deg = 180 + loop_deg[k] + share * (loop_deg[k + 1] - loop_deg[k])
          let found = 1
          print pm_deg
        end
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "no unity-gain crossing at code $code"
  end
end
.endc
