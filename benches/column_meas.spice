* ============================================================================
* column_meas.spice  bit-line and X-node loads from charge and voltage step
* ============================================================================
* Each bit line is read at 6.5 ns and 7.5 ns, and each X node at 9.3 ns
* and 9.8 ns. The charge its test source took in between, over the fall,
* is its load. A node that did not fall by at least 10 mV gives no figure,
* nor does an X node that fell by more than 0.4 V, where its cross-coupled
* NMOS starts to conduct and the load is no longer its own.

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

* ---- X nodes of both sense amplifiers
meas tran va_sahi_xl find v(pull_sahi_xl) at=9.3n
meas tran vb_sahi_xl find v(pull_sahi_xl) at=9.8n
meas tran q_sahi_xl  integ i(vpull_sahi_xl) from=9.3n to=9.8n
meas tran va_sahi_xr find v(pull_sahi_xr) at=9.3n
meas tran vb_sahi_xr find v(pull_sahi_xr) at=9.8n
meas tran q_sahi_xr  integ i(vpull_sahi_xr) from=9.3n to=9.8n
meas tran va_salo_xl find v(pull_salo_xl) at=9.3n
meas tran vb_salo_xl find v(pull_salo_xl) at=9.8n
meas tran q_salo_xl  integ i(vpull_salo_xl) from=9.3n to=9.8n
meas tran va_salo_xr find v(pull_salo_xr) at=9.3n
meas tran vb_salo_xr find v(pull_salo_xr) at=9.8n
meas tran q_salo_xr  integ i(vpull_salo_xr) from=9.3n to=9.8n

let fall_sahi_xl = va_sahi_xl - vb_sahi_xl
let fall_sahi_xr = va_sahi_xr - vb_sahi_xr
let fall_salo_xl = va_salo_xl - vb_salo_xl
let fall_salo_xr = va_salo_xr - vb_salo_xr
let x_falls = (fall_sahi_xl gt 0.01) + (fall_sahi_xr gt 0.01) + (fall_salo_xl gt 0.01) + (fall_salo_xr gt 0.01)
let x_shallow = (fall_sahi_xl lt 0.4) + (fall_sahi_xr lt 0.4) + (fall_salo_xl lt 0.4) + (fall_salo_xr lt 0.4)
let x_charges = (q_sahi_xl gt 0) + (q_sahi_xr gt 0) + (q_salo_xl gt 0) + (q_salo_xr gt 0)

if x_falls = 4
  if x_shallow = 4
    if x_charges = 4
      let c_sahi_xl_ff = 1e15 * q_sahi_xl / fall_sahi_xl
      let c_sahi_xr_ff = 1e15 * q_sahi_xr / fall_sahi_xr
      let c_salo_xl_ff = 1e15 * q_salo_xl / fall_salo_xl
      let c_salo_xr_ff = 1e15 * q_salo_xr / fall_salo_xr
      compose sahi_pair values $&c_sahi_xl_ff $&c_sahi_xr_ff
      compose salo_pair values $&c_salo_xl_ff $&c_salo_xr_ff
      let sahi_pct = 100 * abs(c_sahi_xl_ff - c_sahi_xr_ff) / vecmin(sahi_pair)
      let salo_pct = 100 * abs(c_salo_xl_ff - c_salo_xr_ff) / vecmin(salo_pair)
      compose pair_pcts values $&sahi_pct $&salo_pct
      let sa_x_mismatch_pct = vecmax(pair_pcts)
      echo "c_sahi_xl_ff = $&c_sahi_xl_ff"
      echo "c_sahi_xr_ff = $&c_sahi_xr_ff"
      echo "c_salo_xl_ff = $&c_salo_xl_ff"
      echo "c_salo_xr_ff = $&c_salo_xr_ff"
      echo "sa_x_mismatch_pct = $&sa_x_mismatch_pct"
    else
      echo "X-node load not measured: a test source took no charge"
    end
  else
    echo "X-node load not measured: an X node fell too far"
  end
else
  echo "X-node load not measured: an X node did not fall"
end
.endc
