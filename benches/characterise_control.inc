* Static characterisation of the column

* Commands for a .control block, which must set half and take characterise
* from .csparam.

* Find the static trips at the mid code with the fine input at VREF. The
* rising trip is found in every run, so that the driver can show that the
* characterisation and the calibrated run drew the same mismatch. comp has
* hysteresis from the down-shifter's keeper, so the falling trip is swept
* down from above the rising one, as the fine ramp approaches it.
alter vmode dc = 1
alter gservo gain = 0
alter vcode dc = 32
dc vresidue -20m 30m 0.1m
meas dc rise_offset when v(comp)=$&half rise=1
echo "rise_offset_v $&rise_offset" > static.txt
let shift = -rise_offset
set pixel_shift = "$&shift"
if characterise > 0
  let upper = rise_offset + 0.5m
  let lower = rise_offset - 10m
  dc vresidue $&upper $&lower -20u
  meas dc fall_offset when v(comp)=$&half fall=1
  meas dc out1_trip find v(xcol.out1) when v(comp)=$&half fall=1
  echo "fall_offset_v $&fall_offset" >> static.txt
  echo "out1_trip_v $&out1_trip" >> static.txt

  * Tabulate the static fine trip over every code and residue. On a 16 mV
  * grid the curve's bend leaves at most about 0.03 mV between grid points.
  alter vtarget dc = $&out1_trip
  alter gservo gain = 1e-4
  dc vcode 0 63 1 vresidue -8m 56m 16m
  let fine_mv = (1.0 - v(fine_source))*1000
  let servo_error = v(xcol.out1) - v(target)
  let worst_error = vecmax(abs(servo_error))

  * A point where Newton gave up can fall back to gmin stepping and land off
  * the solution with the servo at its limit (slow_cold, seed 5, code 3;
  * slow_hot). Only then sweep again, with more iterations and then in the
  * other direction, because each sweep costs about as long again. The
  * driver takes each point from the first sweep that met it.
  wrdata fine_table.txt v(code) v(residue) fine_mv servo_error
  if worst_error > 1e-4
    echo "fine table: servo missed by $&worst_error V, sweeping again"
    option itl2=200
    dc vcode 0 63 1 vresidue -8m 56m 16m
    let fine_mv = (1.0 - v(fine_source))*1000
    let servo_error = v(xcol.out1) - v(target)
    wrdata fine_table_again.txt v(code) v(residue) fine_mv servo_error
    dc vcode 63 0 -1 vresidue 56m -8m -16m
    let fine_mv = (1.0 - v(fine_source))*1000
    let servo_error = v(xcol.out1) - v(target)
    wrdata fine_table_reverse.txt v(code) v(residue) fine_mv servo_error
  end

  * Input noise at the trip, mid code and 14 mV of residue, for the model's
  * trip noise. It is taken at out1 and referred to the pixel by the gain at
  * 1 kHz, an estimate from .noise. Before the CS stage's pole out1 carries a
  * wider band than out2, so it reads higher than the noise bench's figure.
  alter vcode dc = 32
  alter vresidue dc = 14m
  op
  let op_error = v(xcol.out1) - v(target)
  echo "noise_servo_error_v $&op_error" >> static.txt
  ac lin 1 1k 1k
  let gain = mag(v(xcol.out1))
  echo "noise_gain $&gain" >> static.txt
  noise v(xcol.out1) vpixel dec 20 1k 1g
  echo "output_noise_v $&onoise_total" >> static.txt
end
