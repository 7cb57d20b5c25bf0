differential pair input offset at matched drain voltages
* Each pair takes 0.3 uA in its tail, as the comparator's does, and both drains are held at one
* voltage. One source sweeps the differential input of all six pairs about their common-mode
* voltage, and the offset is the input at which both drain currents are equal, read between the
* 0.5 mV steps of the sweep. The sweep spans 150 mV either way, so that a pair with a faulted
* device still crosses.

Vdd vdd 0 {vdd}
Vid vid 0 0
Vcm_n cm_n 0 1.5
Vcm_p cm_p 0 1.2
Vhold_n hold_n 0 2.5
Vhold_p hold_p 0 0.5

* diffpair_n_s
Einp_ns inp_ns cm_n vid 0 0.5
Einn_ns inn_ns cm_n vid 0 -0.5
Itail_ns tail_ns 0 0.3u
Xns inp_ns inn_ns outp_ns outn_ns tail_ns 0 diffpair_n_s
Vop_ns hold_n outp_ns 0
Von_ns hold_n outn_ns 0

* diffpair_n_m
Einp_nm inp_nm cm_n vid 0 0.5
Einn_nm inn_nm cm_n vid 0 -0.5
Itail_nm tail_nm 0 0.3u
Xnm inp_nm inn_nm outp_nm outn_nm tail_nm 0 diffpair_n_m
Vop_nm hold_n outp_nm 0
Von_nm hold_n outn_nm 0

* diffpair_n_l
Einp_nl inp_nl cm_n vid 0 0.5
Einn_nl inn_nl cm_n vid 0 -0.5
Itail_nl tail_nl 0 0.3u
Xnl inp_nl inn_nl outp_nl outn_nl tail_nl 0 diffpair_n_l
Vop_nl hold_n outp_nl 0
Von_nl hold_n outn_nl 0

* diffpair_p_s
Einp_ps inp_ps cm_p vid 0 0.5
Einn_ps inn_ps cm_p vid 0 -0.5
Itail_ps vdd tail_ps 0.3u
Xps inp_ps inn_ps outp_ps outn_ps tail_ps vdd diffpair_p_s
Vop_ps hold_p outp_ps 0
Von_ps hold_p outn_ps 0

* diffpair_p_m
Einp_pm inp_pm cm_p vid 0 0.5
Einn_pm inn_pm cm_p vid 0 -0.5
Itail_pm vdd tail_pm 0.3u
Xpm inp_pm inn_pm outp_pm outn_pm tail_pm vdd diffpair_p_m
Vop_pm hold_p outp_pm 0
Von_pm hold_p outn_pm 0

* diffpair_p_l
Einp_pl inp_pl cm_p vid 0 0.5
Einn_pl inn_pl cm_p vid 0 -0.5
Itail_pl vdd tail_pl 0.3u
Xpl inp_pl inn_pl outp_pl outn_pl tail_pl vdd diffpair_p_l
Vop_pl hold_p outp_pl 0
Von_pl hold_p outn_pl 0

.control
dc vid -0.15 0.15 0.0005
let balance_ns = i(vop_ns) - i(von_ns)
meas dc diffpair_n_s_offset_v when balance_ns=0
let offset_mv_ns = diffpair_n_s_offset_v * 1000
echo diffpair_n_s_offset_mv = $&offset_mv_ns
let balance_nm = i(vop_nm) - i(von_nm)
meas dc diffpair_n_m_offset_v when balance_nm=0
let offset_mv_nm = diffpair_n_m_offset_v * 1000
echo diffpair_n_m_offset_mv = $&offset_mv_nm
let balance_nl = i(vop_nl) - i(von_nl)
meas dc diffpair_n_l_offset_v when balance_nl=0
let offset_mv_nl = diffpair_n_l_offset_v * 1000
echo diffpair_n_l_offset_mv = $&offset_mv_nl
let balance_ps = i(vop_ps) - i(von_ps)
meas dc diffpair_p_s_offset_v when balance_ps=0
let offset_mv_ps = diffpair_p_s_offset_v * 1000
echo diffpair_p_s_offset_mv = $&offset_mv_ps
let balance_pm = i(vop_pm) - i(von_pm)
meas dc diffpair_p_m_offset_v when balance_pm=0
let offset_mv_pm = diffpair_p_m_offset_v * 1000
echo diffpair_p_m_offset_mv = $&offset_mv_pm
let balance_pl = i(vop_pl) - i(von_pl)
meas dc diffpair_p_l_offset_v when balance_pl=0
let offset_mv_pl = diffpair_p_l_offset_v * 1000
echo diffpair_p_l_offset_mv = $&offset_mv_pl
.endc
.end
