* Bench for the operating point cases
.include ${DUT_PATH}
X1 ${PIN|0|vss} ${PIN|out|out} relaxation
.control
* Print vout at the operating point that the transient starts from
tran 1n 100n
let start = v(out)[0]
echo start = $&start
.endc
.end
