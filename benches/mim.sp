capacitance of the primitive MIM plates from their charging slope
* Each top plate takes 1 uA from 0 V with its bottom plate on 0. The time between 0.2 V and
* 0.8 V gives the capacitance, and the transient stops at 3 us, past 0.8 V on the largest plate
* at the high capacitor corner. The measures run in the netlist, not in a .control block,
* because only there can their expressions read the kit's .params.

* Drawn plate sides in um, as regsyn/primitives/mim.py draws them
.param mim_s_side = 15.665
.param mim_m_side = 22.215
.param mim_l_side = 31.475

* Hand values in pF from the kit's model, C = ca (W + dw) (L + dw), with dw in metres
.param mim_s_hand_pf = {sw_cap_mim_ca * (mim_s_side + sw_cap_mim_dw * 1e6) * (mim_s_side + sw_cap_mim_dw * 1e6) * 1e12}
.param mim_m_hand_pf = {sw_cap_mim_ca * (mim_m_side + sw_cap_mim_dw * 1e6) * (mim_m_side + sw_cap_mim_dw * 1e6) * 1e12}
.param mim_l_hand_pf = {sw_cap_mim_ca * (mim_l_side + sw_cap_mim_dw * 1e6) * (mim_l_side + sw_cap_mim_dw * 1e6) * 1e12}

* mim_s
Iin_s 0 top_s 1u
Xs top_s 0 mim_s

* mim_m
Iin_m 0 top_m 1u
Xm top_m 0 mim_m

* mim_l
Iin_l 0 top_l 1u
Xl top_l 0 mim_l

.ic v(top_s)=0 v(top_m)=0 v(top_l)=0
.tran 1n 3u uic

.meas tran rise_s trig v(top_s) val=0.2 rise=1 targ v(top_s) val=0.8 rise=1
.meas tran mim_s_cap_pf param='1e-6 * rise_s / 0.6 * 1e12'
.meas tran mim_s_error_pct param='(mim_s_cap_pf / mim_s_hand_pf - 1) * 100'

.meas tran rise_m trig v(top_m) val=0.2 rise=1 targ v(top_m) val=0.8 rise=1
.meas tran mim_m_cap_pf param='1e-6 * rise_m / 0.6 * 1e12'
.meas tran mim_m_error_pct param='(mim_m_cap_pf / mim_m_hand_pf - 1) * 100'

.meas tran rise_l trig v(top_l) val=0.2 rise=1 targ v(top_l) val=0.8 rise=1
.meas tran mim_l_cap_pf param='1e-6 * rise_l / 0.6 * 1e12'
.meas tran mim_l_error_pct param='(mim_l_cap_pf / mim_l_hand_pf - 1) * 100'
.end
