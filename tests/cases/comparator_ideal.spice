* Behavioural stand-in of the threshold comparator: an ideal comparator with {offset} V in series with vmem,
* followed by a matched 50 ohm transmission line that delays its output by {delay} s. Nothing loads vbp.
.subckt comparator vdd vss vbp vmem vth out
Bdecide decided vss V = v(vdd, vss) / 2 * (1 - tanh(1000 * (v(vmem) - {offset} - v(vth))))
Rsend decided sent 50
Tline sent vss far vss Z0=50 TD={delay}
Rend far vss 50
Bout out vss V = 2 * v(far, vss)
.ends comparator
