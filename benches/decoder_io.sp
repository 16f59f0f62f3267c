Decoder truth table and reset through its bridges
.include $ROOT/spice/decoder_io.spice

* Supply
vsupply vdd 0 {vdd}

* Logic inputs, 100 ohm each
* Vectors start every 20 ns from 20 ns: codes 0 to 4 with force_aux low, then high.
vphi1 phi1_source 0 pwl(0n 0 4n 0 4.5n {vdd} 7n {vdd} 7.5n 0 28n 0 28.5n {vdd} 35n {vdd} 35.5n 0 48n 0 48.5n {vdd} 55n {vdd} 55.5n 0 68n 0 68.5n {vdd} 75n {vdd} 75.5n 0 88n 0 88.5n {vdd} 95n {vdd} 95.5n 0 108n 0 108.5n {vdd} 115n {vdd} 115.5n 0 128n 0 128.5n {vdd} 135n {vdd} 135.5n 0 148n 0 148.5n {vdd} 155n {vdd} 155.5n 0 168n 0 168.5n {vdd} 175n {vdd} 175.5n 0 188n 0 188.5n {vdd} 195n {vdd} 195.5n 0 208n 0 208.5n {vdd} 215n {vdd} 215.5n 0)
vrst_n rst_n_source 0 pwl(0n 0 10n 0 10.5n {vdd} 225n {vdd} 225.5n 0)
vforce force_source 0 pwl(0n 0 120n 0 120.5n {vdd})
vm3 m3_source 0 pwl(0n 0 40n 0 40.5n {vdd} 120n {vdd} 120.5n 0 140n 0 140.5n {vdd})
vm1 m1_source 0 pwl(0n 0 60n 0 60.5n {vdd} 120n {vdd} 120.5n 0 160n 0 160.5n {vdd})
vp1 p1_source 0 pwl(0n 0 80n 0 80.5n {vdd} 120n {vdd} 120.5n 0 180n 0 180.5n {vdd})
vp3 p3_source 0 pwl(0n 0 100n 0 100.5n {vdd} 120n {vdd} 120.5n 0 200n 0 200.5n {vdd})
rphi1 phi1_source phi1 100
rrst_n rst_n_source rst_n 100
rforce force_source force_aux 100
rm3 m3_source out_m3 100
rm1 m1_source out_m1 100
rp1 p1_source out_p1 100
rp3 p3_source out_p3 100

* Decoder under test
xdecoder vdd 0 phi1 rst_n force_aux out_m3 out_m1 out_p1 out_p3
+ code2 code1 code0 aux_flag sel_main sel_aux ref_pos ref_zero ref_neg decoder_io

* Switch driver loads
c_load_code2 code2 0 10f
c_load_code1 code1 0 10f
c_load_code0 code0 0 10f
c_load_aux_flag aux_flag 0 10f
c_load_sel_main sel_main 0 10f
c_load_sel_aux sel_aux 0 10f
c_load_ref_pos ref_pos 0 10f
c_load_ref_zero ref_zero 0 10f
c_load_ref_neg ref_neg 0 10f

.control
set num_threads=1
save vdd code2 code1 code0 aux_flag sel_main sel_aux ref_pos ref_zero ref_neg
tran 0.1n 235n
let supply = v(vdd)[0]
let errors = 0
let checks = 0

* Expected outputs for vectors 0 to 9
* Columns: code, aux_flag, sel_main, sel_aux, ref_pos, ref_zero, ref_neg
compose want_code values 0 1 2 3 4 0 2 2 2 4
compose want_aux values 1 0 0 0 1 1 1 1 1 1
compose want_pos values 0 0 0 1 1 0 0 0 0 1
compose want_zero values 0 0 1 0 0 0 1 1 1 0
compose want_neg values 1 1 0 0 0 1 0 0 0 0

* Check each vector
* Selects are read 6 ns after the inputs change, code and flag 5 ns after phi1 rises.
let index = 0
while index < 10
  let start = 20n + 20n * index
  let read_select = start + 6n
  let read_code = start + 13n
  let expected = vector(9)
  let expected[0] = floor(want_code[index] / 4)
  let expected[1] = floor(want_code[index] / 2) - 2 * floor(want_code[index] / 4)
  let expected[2] = want_code[index] - 2 * floor(want_code[index] / 2)
  let expected[3] = want_aux[index]
  let expected[4] = 1 - want_aux[index]
  let expected[5] = want_aux[index]
  let expected[6] = want_pos[index]
  let expected[7] = want_zero[index]
  let expected[8] = want_neg[index]
  let seen = vector(9) - 1
  meas tran level0 find v(code2) at=$&read_code
  meas tran level1 find v(code1) at=$&read_code
  meas tran level2 find v(code0) at=$&read_code
  meas tran level3 find v(aux_flag) at=$&read_code
  meas tran level4 find v(sel_main) at=$&read_select
  meas tran level5 find v(sel_aux) at=$&read_select
  meas tran level6 find v(ref_pos) at=$&read_select
  meas tran level7 find v(ref_zero) at=$&read_select
  meas tran level8 find v(ref_neg) at=$&read_select
  let seen = vector(9)
  let seen[0] = level0
  let seen[1] = level1
  let seen[2] = level2
  let seen[3] = level3
  let seen[4] = level4
  let seen[5] = level5
  let seen[6] = level6
  let seen[7] = level7
  let seen[8] = level8
  let bit = 0
  while bit < 9
    let logic = -1
    if seen[bit] > 0.8 * supply
      let logic = 1
    end
    if seen[bit] < 0.2 * supply
      let logic = 0
    end
    if logic ne expected[bit]
      let errors = errors + 1
      let shown = seen[bit]
      let wanted = expected[bit]
      echo "decoder_io: vector $&index output $&bit reads $&shown V, wants $&wanted"
    end
    let checks = checks + 1
    let bit = bit + 1
  end
  unlet level0 level1 level2 level3 level4 level5 level6 level7 level8
  let index = index + 1
end

* Check reset
* Reset holds the registers through a phi1 edge at 4 ns and clears them at 225 ns without one.
let reset_errors = 0
meas tran reset_code2 find v(code2) at=8n
meas tran reset_code1 find v(code1) at=8n
meas tran reset_code0 find v(code0) at=8n
meas tran reset_flag find v(aux_flag) at=8n
meas tran clear_code2 find v(code2) at=232n
meas tran clear_code1 find v(code1) at=232n
meas tran clear_code0 find v(code0) at=232n
meas tran clear_flag find v(aux_flag) at=232n
let reset_levels = vector(8)
let reset_levels[0] = reset_code2
let reset_levels[1] = reset_code1
let reset_levels[2] = reset_code0
let reset_levels[3] = reset_flag
let reset_levels[4] = clear_code2
let reset_levels[5] = clear_code1
let reset_levels[6] = clear_code0
let reset_levels[7] = clear_flag
let bit = 0
while bit < 8
  if reset_levels[bit] > 0.2 * supply
    let errors = errors + 1
    let shown = reset_levels[bit]
    echo "decoder_io: reset check $&bit reads $&shown V"
  end
  let checks = checks + 1
  let bit = bit + 1
end

* Report
if checks ne 98
  echo "decoder_io: only $&checks checks ran"
  quit 1
end
echo "decoder_errors = $&errors"
.endc
.end
