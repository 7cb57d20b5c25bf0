unit array group currents against one bias unit
* Each array's ten bias units take 1 uA as diodes, with their drains on the gate. A VCVS holds
* every group's drain at the diode voltage, so that channel-length modulation drops out and the
* figures show the ratios that the layout makes. Each group's current is compared with its number
* of units times a tenth of the bias current.

Vdd vdd 0 {vdd}

* unit_array_s
Ibias_s gate_s 0 1u
Xarray_s gate_s d0_s d1_s d2_s d3_s gate_s vdd unit_array_s
Ehold_s hold_s 0 gate_s 0 1
Vd0_s d0_s hold_s 0
Vd1_s d1_s hold_s 0
Vd2_s d2_s hold_s 0
Vd3_s d3_s hold_s 0

* unit_array_m
Ibias_m gate_m 0 1u
Xarray_m gate_m d0_m d1_m d2_m d3_m gate_m vdd unit_array_m
Ehold_m hold_m 0 gate_m 0 1
Vd0_m d0_m hold_m 0
Vd1_m d1_m hold_m 0
Vd2_m d2_m hold_m 0
Vd3_m d3_m hold_m 0

* unit_array_l
Ibias_l gate_l 0 1u
Xarray_l gate_l d0_l d1_l d2_l d3_l gate_l vdd unit_array_l
Ehold_l hold_l 0 gate_l 0 1
Vd0_l d0_l hold_l 0
Vd1_l d1_l hold_l 0
Vd2_l d2_l hold_l 0
Vd3_l d3_l hold_l 0

.control
op
let error_s0 = (i(vd0_s) / (1 * 1e-7) - 1) * 100
echo unit_array_s_d0_error_pct = $&error_s0
let error_s1 = (i(vd1_s) / (2 * 1e-7) - 1) * 100
echo unit_array_s_d1_error_pct = $&error_s1
let error_s2 = (i(vd2_s) / (4 * 1e-7) - 1) * 100
echo unit_array_s_d2_error_pct = $&error_s2
let error_s3 = (i(vd3_s) / (8 * 1e-7) - 1) * 100
echo unit_array_s_d3_error_pct = $&error_s3
let error_m0 = (i(vd0_m) / (1 * 1e-7) - 1) * 100
echo unit_array_m_d0_error_pct = $&error_m0
let error_m1 = (i(vd1_m) / (2 * 1e-7) - 1) * 100
echo unit_array_m_d1_error_pct = $&error_m1
let error_m2 = (i(vd2_m) / (4 * 1e-7) - 1) * 100
echo unit_array_m_d2_error_pct = $&error_m2
let error_m3 = (i(vd3_m) / (8 * 1e-7) - 1) * 100
echo unit_array_m_d3_error_pct = $&error_m3
let error_l0 = (i(vd0_l) / (1 * 1e-7) - 1) * 100
echo unit_array_l_d0_error_pct = $&error_l0
let error_l1 = (i(vd1_l) / (2 * 1e-7) - 1) * 100
echo unit_array_l_d1_error_pct = $&error_l1
let error_l2 = (i(vd2_l) / (4 * 1e-7) - 1) * 100
echo unit_array_l_d2_error_pct = $&error_l2
let error_l3 = (i(vd3_l) / (8 * 1e-7) - 1) * 100
echo unit_array_l_d3_error_pct = $&error_l3
.endc
.end
