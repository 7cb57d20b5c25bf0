# regsyn

regsyn is a Python library that draws matched 3.3 V analog cells on the SKY130 thick-oxide devices nfet_g5v0d10v5 and pfet_g5v0d10v5 and the MIM capacitor cap_mim_m3_1. Each cell comes from one Python description as a GDS layout drawn with klayout.db, a SPICE netlist written from the same parameters, and a LEF abstract written by Magic. The library is proved on a leaky integrate-and-fire neuron with a 4-bit weighted synapse, the cell `neuron`.

## Getting started

You need the SKY130A kit under `$PDK_ROOT` (default `/opt/pdk`), and Magic, Netgen, KLayout, ngspice, xschem, OpenVAF, Icarus Verilog, Verilator and g++ on your `PATH`. You also need `signoff`, the sign-off tool that judges the cells. Only a last line of `SIGNOFF PASS` from `signoff` is signed off.

Two commands do all the set-up on a fresh machine:

```
make
make check
```

`make` installs the package and its Python dependencies when they are missing, builds every view of every cell into `build/`, builds the Verilog weight register and spike counter into shared libraries for ngspice's d_cosim in `build/verilog/`, and compiles the neuron's Verilog-A model into `build/va/neuron.osdi`. `make check` does the same set-up, runs the tests, and runs both sign-off runs, `signoff/primitives.toml` and `signoff/neuron.toml`. It then writes the neuron's datasheet into `build/datasheet/` and fails when a number in its tables moved from the committed `doc/datasheet/neuron.md`. It prints the time each stage took and fails when any of them fails.

Read the neuron's datasheet, `doc/datasheet/neuron.md`, first. It gives the pins, the operating conditions, every row of the specification at every corner with its margin, the usable weight resolution across neurons, and the hand-over views. To write it again after a change, run

```
make signoff-neuron
make datasheet
```

and commit `doc/datasheet/` with the change.

## Cells

| Cell | What it is | Ports |
|---|---|---|
| `mirror_n_s`, `mirror_n_m`, `mirror_n_l` | interdigitated NMOS mirror 1:1 in a p+ tap ring | in, out, vss |
| `mirror_p_s`, `mirror_p_m`, `mirror_p_l` | interdigitated PMOS mirror 1:1 in an n+ ring in n-well | in, out, vdd |
| `mirror_ref` | the neuron's reference mirror, NMOS 1:1 for 1 uA, folded into eight rows | in, out, vss |
| `mos_n_s`, `mos_n_m`, `mos_n_l` | one nfet in a p+ tap ring of 10, 20 and 40 um inner side | d, g, s, vss |
| `mos_p_s`, `mos_p_m`, `mos_p_l` | one pfet in an n+ ring in n-well of 10, 20 and 40 um inner side | d, g, s, vdd |
| `diffpair_n_s`, `diffpair_n_m`, `diffpair_n_l` | common-centroid NMOS pair, A B B A over B A A B, in a p+ tap ring | inp, inn, outp, outn, tail, vss |
| `diffpair_p_s`, `diffpair_p_m`, `diffpair_p_l` | common-centroid PMOS pair in an n+ ring in n-well | inp, inn, outp, outn, tail, vdd |
| `unit_array_s`, `unit_array_m`, `unit_array_l` | the weight DAC's 15 weighted and ten bias PMOS units, one a row, in an n+ ring | gate, d0, d1, d2, d3, bias, vdd |
| `mim_s`, `mim_m`, `mim_l` | one cap_mim_m3_1 plate of 0.5, 1 and 2 pF | top, bottom |
| `comparator` | the neuron's threshold comparator: PMOS pair, NMOS mirror load, NMOS second stage, sources on vbp | vdd, vss, vbp, vmem, vth, out |
| `synapse` | the neuron's 4-bit weight DAC: reference mirror, unit array, an output and a dump path a bit steered at the units' drains, each cascode in its own n-well, phase logic and weight inverters | vdd, vss, ibias, w3, w2, w1, w0, pre, out, vbp |
| `neuron` | the whole neuron in one cell: the synapse, the comparator and the reset path placed whole, the 1 pF membrane capacitor over the synapse's array, ports in met4 | vdd, vss, ibias, ileak, vth, vmem, w3, w2, w1, w0, pre, spike |
| `refractory` | the neuron's reset path: level-sensitive reset of NOT(cout) OR a one-shot, reset switch, restore boost, spike buffer, 1:1 leak mirror and a bypass plate on vbp | vdd, vss, vbp, cout, vmem, ileak, spike |
| `neuron_model` | the neuron's behavioural model in Verilog-A (`va/neuron.va`), for tile-level simulation in place of the extracted neuron, with per-corner parameters in `va/params/` | the neuron's |
| `weight_register`, `spike_counter` | the neuron's digital part in Verilog, outside the signed-off cell: a 4-bit register for w3 to w0 and an 8-bit counter of spike's rising edges, each run beside the neuron in ngspice through d_cosim | clock, reset_n, load, data[3:0], weight[3:0]; spike, reset_n, count[7:0] |
| `tap_ring_s`, `tap_ring_m`, `tap_ring_l` | closed p+ tap ring, 10, 20 and 40 um inner side, for `make check-layout` | vss |
| `nwell_ring_s`, `nwell_ring_m`, `nwell_ring_l` | closed n+ ring in n-well, 10, 20 and 40 um inner side, for `make check-layout` | vdd |

`signoff run signoff/primitives.toml` signs off the mirrors, the single devices, the pairs, the unit arrays and the MIM plates. The ring cells hold no device, so LVS cannot judge them alone, and they are signed off inside the single devices and the mirrors. The primitives are described in `doc/primitives.rst`, the comparator in `doc/comparator.rst`, the synapse in `doc/synapse.rst`, the reset path in `doc/refractory.rst`, the whole neuron and its digital part in `doc/neuron.rst`, the neuron's Verilog-A model in `doc/model.rst`, and the characterization engine that runs the benches in `doc/characterization.rst`. Each cell is written to `build/gds/CELL.gds`, `build/netlist/CELL.spice` and `build/lef/CELL.lef`. The LEF of a drawn block gives each pin the direction of its xschem symbol, and vdd and vss the uses power and ground.

## Views of the neuron

| View | File | Make target |
|---|---|---|
| layout | `build/gds/neuron.gds` | `make layout` |
| schematic netlist | `build/netlist/neuron.spice` | `make layout` |
| extracted netlist | `build/extracted/neuron.spice` | `make extract` |
| LEF abstract | `build/lef/neuron.lef` | `make lef` |
| xschem symbol | `xschem/neuron.sym` | committed |
| Verilog-A model | `va/neuron.va`, `va/neuron_model.spice` and `va/params/`, compiled to `build/va/neuron.osdi` | `make va` |
| d_cosim libraries of the weight register and spike counter | `build/verilog/*.so` | `make verilog` |
| datasheet | `doc/datasheet/neuron.md` and its plots, generated | `make datasheet` |

## Other targets

| Target | What it does |
|---|---|
| `make layout` | writes the GDS and netlist of every cell |
| `make lef` | writes the LEF of every cell with Magic |
| `make benches` | netlists every bench schematic in `benches/` with xschem |
| `make char BENCH=mirror CORNER=tt` | runs one bench standalone at one corner; `python -m regsyn.char BENCH --param vth=0.6` sets a parameter |
| `make extract` | writes `build/extracted/CELL.spice` of mirror_ref, the comparator, the synapse, the reset path and the neuron with `signoff extract` |
| `make comparator-views` | remakes the comparator's GDS, schematic netlist and LEF alone |
| `make synapse-views` | remakes the synapse's GDS, schematic netlist and LEF alone |
| `make neuron-views` | remakes the GDS, schematic netlist and LEF of the neuron and of the three blocks it holds, for the faults that the neuron's benches catch |
| `make verilog` | builds `build/verilog/weight_register.so` and `build/verilog/spike_counter.so` for d_cosim with Verilator, through ngspice's `vlnggen` script |
| `make va` | compiles `va/neuron.va` into `build/va/neuron.osdi` with OpenVAF |
| `make model-parameters` | writes `va/params/CORNER.spice` from the neuron's last sign-off run and its extracted netlist, after `make extract` |
| `make signoff-neuron` | runs `signoff run signoff/neuron.toml` and keeps its output, with the commit and start time, in `build/signoff/neuron.run` for the datasheet |
| `make datasheet` | writes the neuron's datasheet from the recorded run into `build/datasheet/` and copies it to `doc/datasheet/` |
| `make datasheet-current` | writes the datasheet into `build/datasheet/` alone and fails when a number in its tables differs from the committed copy by more than one unit of its last digit |
| `make crossings JOBS=6` | runs every binding row's bench at the 45 points of the corner crossings, outside CI, and writes `doc/crossings.md` and `doc/crossings.csv` |
| `make crossings-report` | writes the crossings report again from the runs in `build/crossings` |
| `make verilog-test` | runs the Icarus testbenches of the weight register and the spike counter |
| `make check-layout` | checks that every device sits inside a closed tap ring of its well's type, that every strip of a matched primitive ends in a dummy on one net at both ends, that the groups of a matched primitive share one gate centroid, and that every implant encloses its diffusion and tap by 0.125 um |
| `make test` | runs pytest |

## What is open

`signoff/pending` lists every figure not met yet and every row, cell and fault not built yet. CI prints it, and no release is cut while it holds a row. The design review of the plan and the project's answer to each finding are in `doc/design_review.rst`.
