* BANK CODE
vb0 b0src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4src 0 {vdd*(floor(code/16)-2*floor(code/32))}
rb0 b0src b0 1k
rb1 b1src b1 1k
rb2 b2src b2 1k
rb3 b3src b3 1k
rb4 b4src b4 1k

* KICK
* The transient is noiseless, so the run starts from kicks near the settled oscillation. I gets a
* 40 ps differential pulse of 0.75 pC, about its settled swing at 3.96 GHz. Q gets its pulse
* (qkick) a quarter period later, with the sign of the direction in which the core runs. The deck
* takes that sign from a short run with I kicked alone, because a Q kick of fixed sign would hold
* a core that runs Q first in the I-first mode for several ns. The sources leave no load on the
* tanks once over.
.param qkick=0
ikicki xdut.in xdut.ip pulse(0 25m 0.2n 10p 10p 20p 1)
ikickq xdut.qn xdut.qp pulse(0 {qkick} 0.263n 10p 10p 20p 1)

* DIVIDER START
* The latches are symmetric, so each divider stage gets a short offset current that leaves no
* load behind. The second stage's offset comes once the first stage toggles, because a second
* stage released with its clock at rest stays at its balance point.
ikickdiv1 0 xdut.xdiv.q1p pulse(0 50u 0.2n 0.2n 0.2n 0.4n 1)
ikickdiv2 0 xdut.xdiv.q3p pulse(0 50u 0.6n 0.2n 0.2n 0.4n 1)
ikickdummy1 0 xdut.xdummy.q1p pulse(0 50u 0.2n 0.2n 0.2n 0.4n 1)
ikickdummy2 0 xdut.xdummy.q3p pulse(0 50u 0.6n 0.2n 0.2n 0.4n 1)

* LINE CHARGE
* Once the core and the latches switch, their tail and clock gates move charge onto the bias
* lines. The core line rises by about 1 mV, each clock bias line falls by about 15 mV and the
* divider line by about 5 mV, and they recover with time constants of 4 to 6 ns, which hold the
* frequency and the supply current off their settled values for several ns. Each line therefore
* gets a pulse of opposite charge as its block starts, which takes out most of the shift on the
* core and divider lines and about half of it on the clock bias lines. None of these sources loads
* its line once over.
ikickcore xdut.nb_core 0 pulse(0 250u 0.25n 20p 20p 80p 1)
ikickclockdiv 0 xdut.xdiv.cb pulse(0 600u 0.3n 20p 20p 80p 1)
ikickclockdummy 0 xdut.xdummy.cb pulse(0 600u 0.3n 20p 20p 80p 1)
ikickdivline 0 xdut.nb_div pulse(0 105u 1.2n 20p 20p 80p 1)

* VARACTOR CHARGE
* The starting oscillation rectifies about 0.23 pC out of the varactor channels into vtune and
* draws about 0.04 pC into each varactor gate from vbv, and these return through vtune's 10k and
* the gate bias over hundreds of ns. Each node gets that charge as the kicked tank starts, which
* takes out most of the frequency shift. A bench that runs far from mid-range sets the charges
* (tunekick, gatekick) to zero, since the rectified charge falls off there.
.param tunekick=2.25m gatekick=0.41m
.csparam tunekick_mid={tunekick}
.csparam gatekick_mid={gatekick}
ikicktune vtune 0 pulse(0 {tunekick} 0.25n 20p 20p 80p 1)
ikickgip 0 xdut.xcore.vgip pulse(0 {gatekick} 0.25n 20p 20p 80p 1)
ikickgin 0 xdut.xcore.vgin pulse(0 {gatekick} 0.25n 20p 20p 80p 1)
ikickgqp 0 xdut.xcore.vgqp pulse(0 {gatekick} 0.25n 20p 20p 80p 1)
ikickgqn 0 xdut.xcore.vgqn pulse(0 {gatekick} 0.25n 20p 20p 80p 1)
