* steady supplies and bench references

Vdd vdd 0 {vdd}
Vdig vddd 0 {vdd}
Vicm vicm 0 0.30
Vocm vocm 0 0.45
Ib ibias 0 10u

* A guess for the bias diode's node, where source stepping otherwise stalls at ss_cold
.nodeset v(ibias)=0.6
