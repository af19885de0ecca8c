* ============================================================================
* column_meas.spice  bit-line load from charge and voltage step
* ============================================================================
* Each bit line is read at 6.5 ns and 7.5 ns; the charge its test source
* took in between, over the fall, is its load. A line that did not fall by
* at least 10 mV gives no figure.

.control
meas tran va_bl0  find v(bl0)  at=6.5n
meas tran vb_bl0  find v(bl0)  at=7.5n
meas tran q_bl0   integ i(vpull_bl0)  from=6.5n to=7.5n
meas tran va_blb0 find v(blb0) at=6.5n
meas tran vb_blb0 find v(blb0) at=7.5n
meas tran q_blb0  integ i(vpull_blb0) from=6.5n to=7.5n
meas tran va_bl1  find v(bl1)  at=6.5n
meas tran vb_bl1  find v(bl1)  at=7.5n
meas tran q_bl1   integ i(vpull_bl1)  from=6.5n to=7.5n
meas tran va_blb1 find v(blb1) at=6.5n
meas tran vb_blb1 find v(blb1) at=7.5n
meas tran q_blb1  integ i(vpull_blb1) from=6.5n to=7.5n

let fall_bl0  = va_bl0  - vb_bl0
let fall_blb0 = va_blb0 - vb_blb0
let fall_bl1  = va_bl1  - vb_bl1
let fall_blb1 = va_blb1 - vb_blb1
let falls = (fall_bl0 gt 0.01) + (fall_blb0 gt 0.01) + (fall_bl1 gt 0.01) + (fall_blb1 gt 0.01)
let charges = (q_bl0 gt 0) + (q_blb0 gt 0) + (q_bl1 gt 0) + (q_blb1 gt 0)

if falls = 4
  if charges = 4
    let c_bl0_ff  = 1e15 * q_bl0  / fall_bl0
    let c_blb0_ff = 1e15 * q_blb0 / fall_blb0
    let c_bl1_ff  = 1e15 * q_bl1  / fall_bl1
    let c_blb1_ff = 1e15 * q_blb1 / fall_blb1
    compose loads values $&c_bl0_ff $&c_blb0_ff $&c_bl1_ff $&c_blb1_ff
    let c_bitline_ff = vecmax(loads)
    echo "c_bl0_ff = $&c_bl0_ff"
    echo "c_blb0_ff = $&c_blb0_ff"
    echo "c_bl1_ff = $&c_bl1_ff"
    echo "c_blb1_ff = $&c_blb1_ff"
    echo "c_bitline_ff = $&c_bitline_ff"
  else
    echo "bit-line load not measured: a test source took no charge"
  end
else
  echo "bit-line load not measured: a bit line did not fall"
end
.endc
