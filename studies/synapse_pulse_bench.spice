* Pulse charge bench on the synapse, kept by the synapse sizing study. xschem wrote it from benches/pulse.sch
* at commit c25fc78, before the bench moved to the neuron.
Vdd vdd 0 DC ${VOLTAGE:vdd}
Vfeed feed 0 DC ${VOLTAGE:vdd}
Ibias feed ibias DC 1u
Vw3 w3 0 DC 0
Vw2 w2 0 DC 0
Vw1 w1 0 DC 0
Vw0 w0 0 DC 0
Vpre pre 0 DC 0 PULSE(0 ${VOLTAGE:vdd} 1u 2n 2n 998n 10u)
Vhold out 0 DC 0.1
XDUT ${PIN|vdd|vdd} ${PIN|0|vss} ${PIN|ibias|ibias} ${PIN|w3|w3} ${PIN|w2|w2} ${PIN|w1|w1} ${PIN|w0|w0} ${PIN|pre|pre} ${PIN|out|out}
+ ${PIN|vbp|vbp} synapse

.include ${DUT_PATH}
* pre rises at 1 us and at 11 us, and its 50 % points lie 1 us apart, 998 ns flat plus half of each 2 ns edge.
* Tighten reltol to 1e-5 and integrate by gear. On the extracted cell the trapezoidal rule gives charges that
* move by up to 0.021 LSB between maximum steps of 5 and 20 ns, and by gear steps of 10 and 20 ns agree within 0.0011 LSB.
.option reltol=1e-5 method=gear
.control
* Join each name through these, because ngspice reads $level_c as a variable of that name.
set sep = _c
set lead = _v

* Hold out at a tenth of level in V
foreach level 01 11
  let vout = $level / 10
  alter vhold dc = vout
  foreach code 01 08 15
    let value = $code
    let bit3 = floor(value / 8)
    let bit2 = floor(value / 4) - 2 * floor(value / 8)
    let bit1 = floor(value / 2) - 2 * floor(value / 4)
    let bit0 = value - 2 * floor(value / 2)
    alter vw3 dc = bit3 * ${VOLTAGE:vdd}
    alter vw2 dc = bit2 * ${VOLTAGE:vdd}
    alter vw1 dc = bit1 * ${VOLTAGE:vdd}
    alter vw0 dc = bit0 * ${VOLTAGE:vdd}

    * Run with pre held low, then with the two pulses
    * Control strings do not compare in ngspice, so a number picks the run.
    foreach high 0 1
      * Let the run with pre low take long steps, since nothing in it moves.
      if $high = 0
        set run = low
        set step = 1u
      else
        set run = pulse
        set step = 20n
      end
      let amplitude = $high * ${VOLTAGE:vdd}
      alter @vpre[pulse] = [ 0 $&amplitude 1u 2n 2n 998n 10u ]
      tran 1n 20.5u 0 $step

      * Integrate the out current over the first pulse from idle and over the second pulse's own 10 us
      meas tran first integ i(vhold) from=0.5u to=3.5u
      meas tran second integ i(vhold) from=10.5u to=20.5u
      echo first_$run$lead$level$sep$code = $&first
      echo second_$run$lead$level$sep$code = $&second

      * Print where the transient stopped, because a window past its end integrates to 0 with no error.
      let last = time[length(time) - 1]
      echo stop_$run$lead$level$sep$code = $&last
    end
  end
end
.endc

.end
