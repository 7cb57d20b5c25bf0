* Neuron model wrapper
*
* Load the compiled model first (pre_osdi build/va/neuron.osdi in .control, or osdi in .spiceinit), and include one
* corner's parameters from va/params before this file.

.subckt neuron_model vdd vss ibias ileak vth vmem w3 w2 w1 w0 pre spike
Nneuron vdd vss ibias ileak vth vmem w3 w2 w1 w0 pre spike neuron_va_corner
.ends neuron_model

.model neuron_va_corner neuron_va
+ cmem={neuron_model_cmem} delay={neuron_model_delay} pulse={neuron_model_pulse}
+ rise={neuron_model_rise} fall={neuron_model_fall} leak_ratio={neuron_model_leak_ratio}
+ lsb_ratio={neuron_model_lsb_ratio} static_ratio={neuron_model_static_ratio}
