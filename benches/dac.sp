Trim DAC transfer

* Trim DAC schematic, which sits inside the drawn chain
.include $ROOT/cells/pld_dac.spice

vdd vdd 0 {vdd}

* Reference current from the bias block
iidac vdd idac 10u

* Stage 1 loads and its pair current less the bleed
xloadp vdd outp vss rppd w=10u l=6.85u b=0 ; 185 ohm as in pld_lim_in
xloadn vdd outn vss rppd w=10u l=6.85u b=0 ; 185 ohm as in pld_lim_in
ipairp outp vss 1.5m
ipairn outn vss 1.5m
vvss vss 0 0

* Drive the code through kit inverters
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vch ch 0 0
xd0 t0 c0 vdd vss sg13g2_inv_1
xd1 t1 c1 vdd vss sg13g2_inv_1
xd2 t2 c2 vdd vss sg13g2_inv_1
xd3 t3 c3 vdd vss sg13g2_inv_1
xd4 t4 c4 vdd vss sg13g2_inv_1
xd5 t5 c5 vdd vss sg13g2_inv_1
xd6 t6 c6 vdd vss sg13g2_inv_2
xdh half ch vdd vss sg13g2_inv_1

xdac outp outn t0 t1 t2 t3 t4 t5 t6 half idac vdd vss pld_dac

.control
set num_threads=1
save outp outn vdd
op
let supply_now = v(vdd)
set supply = $&supply_now
set diffs = ( )

* Step through every code with half low
alter vch dc = $supply
foreach b6 $supply 0
  foreach b5 $supply 0
    foreach b4 $supply 0
      foreach b3 $supply 0
        foreach b2 $supply 0
          foreach b1 $supply 0
            foreach b0 $supply 0
              alter vc6 dc = $b6
              alter vc5 dc = $b5
              alter vc4 dc = $b4
              alter vc3 dc = $b3
              alter vc2 dc = $b2
              alter vc1 dc = $b1
              alter vc0 dc = $b0
              op
              let out = v(outp) - v(outn)
              set diffs = ( $diffs $&out )
            end
          end
        end
      end
    end
  end
end

* Add half at code 64
alter vc6 dc = 0
alter vc5 dc = $supply
alter vc4 dc = $supply
alter vc3 dc = $supply
alter vc2 dc = $supply
alter vc1 dc = $supply
alter vc0 dc = $supply
alter vch dc = 0
op
let with_half = v(outp) - v(outn)

* Collect the codes into one vector
let diff = vector(128)
let index = 0
foreach value $diffs
  let diff[index] = $value
  let index = index + 1
end

* Reduce to input-referred figures
let stage_gain = 3.16
let step = (diff[0] - diff[127]) / 127
let steps = diff[0,126] - diff[1,127]
let dnl = steps / step - 1
let dac_lsb_uv = step / stage_gain * 1e6
let dac_span_mv = (diff[0] - diff[127]) / 2 / stage_gain * 1e3
let dac_dnl_carry_uv = (diff[63] - diff[64] - step) / stage_gain * 1e6
let dac_dnl_max_lsb = vecmax(abs(dnl))
let dac_zero_uv = diff[64] / stage_gain * 1e6
let dac_half_lsb = (with_half - diff[64]) / step
print dac_lsb_uv dac_span_mv dac_dnl_carry_uv dac_dnl_max_lsb dac_zero_uv dac_half_lsb
.endc

.end
