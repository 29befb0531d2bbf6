Trim DAC span on the limiting chain

.include $ROOT/cells/pld_chain.spice

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* bias block with both servo loops closed
ibias vdd ibias 20u
xbias ibias vtail vtail vcm vrect vrect idac vdd vss pld_bias

* differential input around vcm
vsweep sweep 0 dc 0
edrive_p drive_p vcm sweep 0 0.5
edrive_n drive_n vcm sweep 0 -0.5
rsource_p drive_p inp 12.5
rsource_n drive_n inn 12.5

* trim code and half through kit inverters
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0
xd0 t0 c0 vdd vss sg13g2_inv_1
xd1 t1 c1 vdd vss sg13g2_inv_1
xd2 t2 c2 vdd vss sg13g2_inv_1
xd3 t3 c3 vdd vss sg13g2_inv_1
xd4 t4 c4 vdd vss sg13g2_inv_1
xd5 t5 c5 vdd vss sg13g2_inv_1
xd6 t6 c6 vdd vss sg13g2_inv_2
xd7 half c7 vdd vss sg13g2_inv_1

xchain inp inn o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n vtail idac t0 t1 t2 t3 t4 t5 t6 half vdd vss pld_chain

* stage 6 output
eout out 0 o6p o6n 1

.control
set num_threads=1
save v(out) v(vdd)
op
let supply_now = v(vdd)
set supply = $&supply_now

* Find the input that zeroes stage 6 for each trial. Bit 7 of a trial is half, so 192 is code 64 with half high.
foreach trial 0 63 64 65 127 192
  echo dac: trial $trial

  * set the code bits
  let rest = $trial
  foreach bit 0 1 2 3 4 5 6 7
    let level = (1 - (rest - 2 * floor(rest / 2))) * $supply
    alter vc$bit dc = $&level
    let rest = floor(rest / 2)
  end

  * A failed meas keeps the vector's old value, so each one starts from 1 V, far outside the sweep.
  dc vsweep -20e-3 20e-3 200e-6
  let coarse_crossing = 1
  meas dc coarse_crossing when v(out)=0
  if coarse_crossing > 0.5
    echo dac: no zero crossing within 20 mV at trial $trial
    quit 1
  end

  * refine around the coarse crossing
  let low = coarse_crossing - 100e-6
  let high = coarse_crossing + 100e-6
  dc vsweep $&low $&high 2e-6
  let crossing = 1
  meas dc crossing when v(out)=0
  if crossing > 0.5
    echo dac: no zero crossing in the fine sweep at trial $trial
    quit 1
  end
  set zero_$trial = $&crossing
end

* collect the crossings
let zero_0 = $zero_0
let zero_63 = $zero_63
let zero_64 = $zero_64
let zero_65 = $zero_65
let zero_127 = $zero_127
let zero_half = $zero_192

* reduce to input-referred figures
let lsb = (zero_127 - zero_0) / 127
let dac_span_neg_mv = (zero_64 - zero_0) * 1e3
let dac_span_pos_mv = (zero_127 - zero_64) * 1e3
let dac_lsb_uv = lsb * 1e6
let dac_step_mid_uv = (zero_65 - zero_64) * 1e6
let dac_dnl_carry_uv = (zero_64 - zero_63 - lsb) * 1e6
let dac_half_lsb = (zero_64 - zero_half) / lsb
let dac_zero_uv = zero_64 * 1e6
print dac_span_neg_mv dac_span_pos_mv dac_lsb_uv dac_step_mid_uv dac_dnl_carry_uv dac_half_lsb dac_zero_uv
.endc

.end
