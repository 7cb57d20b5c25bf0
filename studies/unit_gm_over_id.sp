gm/Id of the unit array's three unit sizes at 100 nA, diode-connected, tt
* Multiplying by the kit's Pelgrom coefficient for the pfet, 12 mV um over sqrt(W L), gives the
* hand value of each unit's current sigma. The .lib line names the kit where it lies on this machine.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vdd vdd 0 3.3
Is gate_s 0 100n
XUs gate_s gate_s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=4 nf=1
Im gate_m 0 100n
XUm gate_m gate_m vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=13.3 nf=1
Il gate_l 0 100n
XUl gate_l gate_l vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 nf=1
.control
op
let gm_over_id_s = @m.xus.msky130_fd_pr__pfet_g5v0d10v5[gm] / 100n
let gm_over_id_m = @m.xum.msky130_fd_pr__pfet_g5v0d10v5[gm] / 100n
let gm_over_id_l = @m.xul.msky130_fd_pr__pfet_g5v0d10v5[gm] / 100n
echo gm_over_id_s = $&gm_over_id_s
echo gm_over_id_m = $&gm_over_id_m
echo gm_over_id_l = $&gm_over_id_l
let unit_sigma_pct_s = gm_over_id_s * 1.2 / sqrt(0.5 * 4)
let unit_sigma_pct_m = gm_over_id_m * 1.2 / sqrt(0.75 * 13.3)
let unit_sigma_pct_l = gm_over_id_l * 1.2 / sqrt(1 * 20)
echo unit_sigma_pct_s = $&unit_sigma_pct_s
echo unit_sigma_pct_m = $&unit_sigma_pct_m
echo unit_sigma_pct_l = $&unit_sigma_pct_l
.endc
.end
