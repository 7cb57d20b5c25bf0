* Weight DAC bench on the synapse, kept by the synapse sizing study. xschem wrote it from benches/dac.sch
* at commit c25fc78, before the bench moved to the neuron. Its hold voltage is renamed from vout to vmem, the name
* of the figure code's parameter.
Vdd vdd 0 DC ${VOLTAGE:vdd}
Vfeed feed 0 DC ${VOLTAGE:vdd}
Ibias feed ibias DC 1u
Vw3 w3 0 DC 0
Vw2 w2 0 DC 0
Vw1 w1 0 DC 0
Vw0 w0 0 DC 0
Vpre pre 0 DC ${VOLTAGE:vdd}
Vhold out 0 DC ${VOLTAGE:vmem}
XDUT ${PIN|vdd|vdd} ${PIN|0|vss} ${PIN|ibias|ibias} ${PIN|w3|w3} ${PIN|w2|w2} ${PIN|w1|w1} ${PIN|w0|w0} ${PIN|pre|pre} ${PIN|out|out}
+ ${PIN|vbp|vbp} synapse

.include ${DUT_PATH}
.control
* Step through the codes in one run, bit K of the code driving wK
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let value = $code
  let bit3 = floor(value / 8)
  let bit2 = floor(value / 4) - 2 * floor(value / 8)
  let bit1 = floor(value / 2) - 2 * floor(value / 4)
  let bit0 = value - 2 * floor(value / 2)
  alter vw3 dc = bit3 * ${VOLTAGE:vdd}
  alter vw2 dc = bit2 * ${VOLTAGE:vdd}
  alter vw1 dc = bit1 * ${VOLTAGE:vdd}
  alter vw0 dc = bit0 * ${VOLTAGE:vdd}
  op

  * Print the current delivered into the holding source
  let current = i(vhold)
  echo i$code = $&current
end
.endc

.end
