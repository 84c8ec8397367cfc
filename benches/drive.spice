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
* The transient is noiseless, so a 0.1 ns current pulse into one tank node starts the oscillator.
* The pulse source leaves no load on the tank once it is over.
ikick 0 xdut.ip pulse(0 200u 0.7n 20p 20p 100p 1)

* DIVIDER START
* The latches are symmetric, so each divider stage gets a 2 ns offset current that leaves no load behind.
ikickdiv1 0 xdut.xdiv.q1p pulse(0 50u 1n 1n 1n 2n 1)
ikickdiv2 0 xdut.xdiv.q3p pulse(0 50u 1n 1n 1n 2n 1)
ikickdummy1 0 xdut.xdummy.q1p pulse(0 50u 1n 1n 1n 2n 1)
ikickdummy2 0 xdut.xdummy.q3p pulse(0 50u 1n 1n 1n 2n 1)
