mirror ratio of the primitive mirrors at matched drain voltage
* Each mirror takes 1 uA into its diode. A VCVS holds the output at the diode's voltage, so
* that channel-length modulation drops out and the figure shows the ratio the layout makes.

Vdd vdd 0 {vdd}

* mirror_n_s
Iin_ns vdd in_ns 1u
Xns in_ns out_ns 0 mirror_n_s
Ehold_ns hold_ns 0 in_ns 0 1
Vout_ns hold_ns out_ns 0

* mirror_n_m
Iin_nm vdd in_nm 1u
Xnm in_nm out_nm 0 mirror_n_m
Ehold_nm hold_nm 0 in_nm 0 1
Vout_nm hold_nm out_nm 0

* mirror_n_l
Iin_nl vdd in_nl 1u
Xnl in_nl out_nl 0 mirror_n_l
Ehold_nl hold_nl 0 in_nl 0 1
Vout_nl hold_nl out_nl 0

* mirror_p_s
Iin_ps in_ps 0 1u
Xps in_ps out_ps vdd mirror_p_s
Ehold_ps hold_ps 0 in_ps 0 1
Vout_ps out_ps hold_ps 0

* mirror_p_m
Iin_pm in_pm 0 1u
Xpm in_pm out_pm vdd mirror_p_m
Ehold_pm hold_pm 0 in_pm 0 1
Vout_pm out_pm hold_pm 0

* mirror_p_l
Iin_pl in_pl 0 1u
Xpl in_pl out_pl vdd mirror_p_l
Ehold_pl hold_pl 0 in_pl 0 1
Vout_pl out_pl hold_pl 0

.control
op
let error_ns = (i(vout_ns) / (1 * 1e-6) - 1) * 100
echo mirror_n_s_error_pct = $&error_ns
let error_nm = (i(vout_nm) / (1 * 1e-6) - 1) * 100
echo mirror_n_m_error_pct = $&error_nm
let error_nl = (i(vout_nl) / (1 * 1e-6) - 1) * 100
echo mirror_n_l_error_pct = $&error_nl
let error_ps = (i(vout_ps) / (1 * 1e-6) - 1) * 100
echo mirror_p_s_error_pct = $&error_ps
let error_pm = (i(vout_pm) / (1 * 1e-6) - 1) * 100
echo mirror_p_m_error_pct = $&error_pm
let error_pl = (i(vout_pl) / (1 * 1e-6) - 1) * 100
echo mirror_p_l_error_pct = $&error_pl
.endc
.end
