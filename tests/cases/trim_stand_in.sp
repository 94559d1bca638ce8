* single-pole stand-in for the filter, whose -3 dB frequency falls as the trim code rises
.param capacitance = 2.68u

vtrim3 level3 0 0
vtrim2 level2 0 0
vtrim1 level1 0 0
vtrim0 level0 0 0
rtrim3 trim3 level3 10k
rtrim2 trim2 level2 10k
rtrim1 trim1 level1 10k
rtrim0 trim0 level0 10k

vcommonp sourcep 0 dc 0.5 ac 0.5 0
vcommonn sourcen 0 dc 0.5 ac 0.5 180
rinputp sourcep outp 1k
rinputn sourcen outn 1k

* a conductance of 1.5 mS / (0.75 + code/30) from each output to ground, code read from the trim pins at 1 V
bloadp outp 0 i = v(outp) * 1.5m / (0.75 + (8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / 30)
bloadn outn 0 i = v(outn) * 1.5m / (0.75 + (8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / 30)
cloadp outp 0 {capacitance}
cloadn outn 0 {capacitance}
