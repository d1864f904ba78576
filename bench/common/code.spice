* steady gain code for small-signal benches
* needs .param code (0 to 5)

Vg1 g1s 0 {vdd*(code>=1)}
Vg2 g2s 0 {vdd*(code>=2)}
Vg3 g3s 0 {vdd*(code>=3)}
Vg4 g4s 0 {vdd*(code>=4)}
Vg5 g5s 0 {vdd*(code>=5)}

