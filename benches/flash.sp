Flash thresholds and decision time
.include $ROOT/spice/flash.spice
.include $ROOT/benches/clock_loads.inc

* Supply
vsupply vdd 0 {vdd}

* Differential input, 50 ohm per leg
vsignalp signalp 0 dc 0.9 pwl(0 0.9 1n 0.9)
vsignaln signaln 0 dc 0.9 pwl(0 0.9 1n 0.9)
rsourcep signalp vinp 50
rsourcen signaln vinn 50

* References, 10 ohm each
vreferencep referencep 0 dc 1.15
vreferencen referencen 0 dc 0.65
rreferencep referencep vrefp 10
rreferencen referencen vrefn 10

* Clocks, compressed to a 40 ns period with the stage's 10 ns gaps
* Phase 1 ends at 2 ns so that each search step is a short run.
vclock1 clock1 0 pulse({vdd} 0 2n 0.5n 0.5n 29.5n 40n)
vclock2 clock2 0 pulse(0 {vdd} 12n 0.5n 0.5n 9.5n 40n)
rclock1 clock1 phi1 100
rclock2 clock2 phi2 100
xclocks vdd 0 phi1 phi2 phi1e phi1e_b phi1d phi1d_b phi2i phi2i_b strobe clkgen

* Flash under test
xflash vdd 0 vinp vinn vrefp vrefn strobe out_m3 out_m1 out_p1 out_p3 flash

* Decoder input buffers as loads
xload_m3 out_m3 0 0 vdd vdd load_m3 sky130_fd_sc_hd__buf_2
xload_m1 out_m1 0 0 vdd vdd load_m1 sky130_fd_sc_hd__buf_2
xload_p1 out_p1 0 0 vdd vdd load_p1 sky130_fd_sc_hd__buf_2
xload_p3 out_p3 0 0 vdd vdd load_p3 sky130_fd_sc_hd__buf_2

* Stage loads on the phases
* They follow the flash in the netlist, so that a mismatch sample draws the flash's devices
* as before.
xclock_loads vdd 0 vcm phi1e phi1e_b phi1d phi1d_b phi2i phi2i_b stage_clock_loads

* Common-mode divider of the refmux
* It gives the loads their vcm and draws its 25 uA through the reference legs, as in the stage.
xcm_top vrefp vcm 0 sky130_fd_pr__res_high_po w=1 l=30
xcm_bottom vcm vrefn 0 sky130_fd_pr__res_high_po w=1 l=30
xcm_decouple vcm 0 sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* Solver
.options klu

.control
set num_threads=1
option noinit
save vdd out_m3 out_m1 out_p1 out_p3 strobe phi1e phi1e_b phi1d phi1d_b phi2i phi2i_b

* Read the supply
let supply = 0
op
let supply = v(vdd)
destroy $curplot
let failures = 0

* Search each threshold
* Eight halvings of a 192 mV window leave 0.75 mV. Each step must latch to a rail, and both
* decisions must have been seen.
let nominal = vector(4)
let nominal[0] = -0.375
let nominal[1] = -0.125
let nominal[2] = 0.125
let nominal[3] = 0.375
let offset = vector(4)
let level = -1
let index = 0
while index < 4
  let low = nominal[index] - 0.096
  let high = nominal[index] + 0.096
  let seen_low = 0
  let seen_high = 0
  let step = 0
  while step < 8
    let middle = (low + high) / 2
    let levelp = 0.9 + middle / 2
    let leveln = 0.9 - middle / 2
    alter vsignalp dc = $&levelp
    alter vsignaln dc = $&leveln
    alter vsignalp pwl = [ 0 $&levelp 1n $&levelp ]
    alter vsignaln pwl = [ 0 $&leveln 1n $&leveln ]
    tran 0.2n 12n
    * Take the decision of this comparator at the end
    let level = -1
    if index = 0
      let level = v(out_m3)[length(time) - 1]
    end
    if index = 1
      let level = v(out_m1)[length(time) - 1]
    end
    if index = 2
      let level = v(out_p1)[length(time) - 1]
    end
    if index = 3
      let level = v(out_p3)[length(time) - 1]
    end
    destroy $curplot
    if level > 0.8 * supply
      let high = middle
      let seen_high = 1
    else
      if level < 0.2 * supply
        let low = middle
        let seen_low = 1
      else
        * Take a decision still open at the end of the strobe as the threshold once the window is small
        if high - low < 0.004
          let low = middle
          let high = middle
          let step = 8
        else
          let failures = failures + 1
        end
      end
    end
    let step = step + 1
  end
  if seen_low = 0 | seen_high = 0
    let failures = failures + 1
  end
  let offset[index] = ((low + high) / 2 - nominal[index]) * 1000
  let index = index + 1
end

* Time the decision at 5 mV
* Strobes at 2, 42 and 82 ns see the p1 threshold -5 mV, +5 mV and -5 mV.
let threshold = nominal[2] + offset[2] / 1000
let below = threshold - 0.005
let above = threshold + 0.005
let belowp = 0.9 + below / 2
let belown = 0.9 - below / 2
let abovep = 0.9 + above / 2
let aboven = 0.9 - above / 2
alter vsignalp dc = $&belowp
alter vsignaln dc = $&belown
alter vsignalp pwl = [ 0 $&belowp 15n $&belowp 16n $&abovep 55n $&abovep 56n $&belowp ]
alter vsignaln pwl = [ 0 $&belown 15n $&belown 16n $&aboven 55n $&aboven 56n $&belown ]
tran 0.1n 90n
let half = supply / 2
let rise_ns = -1
let fall_ns = -1
meas tran rise_ns trig v(strobe) val=$&half rise=2 targ v(out_p1) val=$&half td=30n rise=1
meas tran fall_ns trig v(strobe) val=$&half rise=3 targ v(out_p1) val=$&half fall=last

* Time the clock edges
let edge_ns = -1
let gap2_ns = -1
let e1 = -1
let e2 = -1
let e3 = -1
let e4 = -1
let e5 = -1
let e6 = -1
let e7 = -1
let e8 = -1
let e9 = -1
let e10 = -1
let e11 = -1
let e12 = -1
let e13 = -1
let lag_ns = -1
let skew_ns = 1
let gap_ns = -1
let low10 = 0.1 * supply
let high90 = 0.9 * supply
meas tran e1 trig v(phi1e) val=$&high90 fall=2 targ v(phi1e) val=$&low10 fall=2
meas tran e2 trig v(phi1e_b) val=$&low10 rise=2 targ v(phi1e_b) val=$&high90 rise=2
meas tran e3 trig v(phi1d) val=$&high90 fall=2 targ v(phi1d) val=$&low10 fall=2
meas tran e4 trig v(phi1d_b) val=$&low10 rise=2 targ v(phi1d_b) val=$&high90 rise=2
meas tran e5 trig v(phi2i) val=$&low10 rise=2 targ v(phi2i) val=$&high90 rise=2
meas tran e6 trig v(phi2i_b) val=$&high90 fall=2 targ v(phi2i_b) val=$&low10 fall=2
meas tran e7 trig v(strobe) val=$&low10 rise=2 targ v(strobe) val=$&high90 rise=2
meas tran e8 trig v(phi1e) val=$&low10 rise=2 targ v(phi1e) val=$&high90 rise=2
meas tran e9 trig v(phi2i) val=$&high90 fall=2 targ v(phi2i) val=$&low10 fall=2
meas tran e10 trig v(phi1e_b) val=$&high90 fall=2 targ v(phi1e_b) val=$&low10 fall=2
meas tran e11 trig v(phi1d) val=$&low10 rise=2 targ v(phi1d) val=$&high90 rise=2
meas tran e12 trig v(phi1d_b) val=$&high90 fall=2 targ v(phi1d_b) val=$&low10 fall=2
meas tran e13 trig v(phi2i_b) val=$&low10 rise=2 targ v(phi2i_b) val=$&high90 rise=2
meas tran lag_ns trig v(phi1e) val=$&half fall=2 targ v(phi1d) val=$&half fall=2
meas tran skew_ns trig v(phi1e) val=$&half fall=2 targ v(strobe) val=$&half rise=2
meas tran gap_ns trig v(phi1d) val=$&low10 fall=2 targ v(phi2i) val=$&low10 rise=2
meas tran gap2_ns trig v(phi2i) val=$&low10 fall=1 targ v(phi1e) val=$&low10 rise=1
let edge_ns = max(max(max(e1, e2), max(e3, e4)), max(max(e5, e6), max(e7, max(e8, e9))))
let edge_ns = max(edge_ns, max(max(e10, e11), max(e12, e13))) * 1e9
let edge_least = min(min(min(e1, e2), min(e3, e4)), min(min(e5, e6), min(e7, min(e8, e9))))
let edge_least = min(edge_least, min(min(e10, e11), min(e12, e13)))

* Report
if failures > 0
  echo "flash: $&failures searches did not latch to a rail or left their window"
  quit 1
end
if rise_ns <= 0 | fall_ns <= 0 | lag_ns <= 0 | gap_ns <= 0 | gap2_ns <= 0 | edge_least <= 0 | skew_ns > 1e-6
  echo "flash: a timing measurement failed"
  quit 1
end
let decision_ns = max(rise_ns, fall_ns) * 1e9
let lag_ns = lag_ns * 1e9
let skew_ns = skew_ns * 1e9
let gap_ns = min(gap_ns, gap2_ns) * 1e9
let offset_m3_mv = offset[0]
let offset_m1_mv = offset[1]
let offset_p1_mv = offset[2]
let offset_p3_mv = offset[3]
echo "offset_m3_mv = $&offset_m3_mv"
echo "offset_m1_mv = $&offset_m1_mv"
echo "offset_p1_mv = $&offset_p1_mv"
echo "offset_p3_mv = $&offset_p3_mv"
echo "decision_ns = $&decision_ns"
echo "clock_edge_ns = $&edge_ns"
echo "phi1d_lag_ns = $&lag_ns"
echo "strobe_skew_ns = $&skew_ns"
echo "nonoverlap_ns = $&gap_ns"
.endc
.end
