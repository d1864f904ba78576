* controller state held for benches without the controller
* needs .param trim and itrim (0 to 63), calon, ocalon and doneon (0 or 1), and tclk (the one rising clock edge)

* controller outputs held, one clock edge at tclk
Vclk clks 0 pwl(0 0 {tclk} 0 {tclk+100p} {vdd})
Vcal cals 0 {vdd*calon}
Vocal ocals 0 {vdd*ocalon}
Vdone dones 0 {vdd*doneon}
Vt0 t0s 0 {vdd*(trim-2*floor(trim/2))}
Vt1 t1s 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
Vt2 t2s 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
Vt3 t3s 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
Vt4 t4s 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
Vt5 t5s 0 {vdd*floor(trim/32)}
Vi0 i0s 0 {vdd*(itrim-2*floor(itrim/2))}
Vi1 i1s 0 {vdd*(floor(itrim/2)-2*floor(itrim/4))}
Vi2 i2s 0 {vdd*(floor(itrim/4)-2*floor(itrim/8))}
Vi3 i3s 0 {vdd*(floor(itrim/8)-2*floor(itrim/16))}
Vi4 i4s 0 {vdd*(floor(itrim/16)-2*floor(itrim/32))}
Vi5 i5s 0 {vdd*floor(itrim/32)}
Xbcal cal cals vddd 0 sg13g2_buf_2
Xbocal ocal ocals vddd 0 sg13g2_buf_2
Xbdone done dones vddd 0 sg13g2_buf_2
Xbt0 t0 t0s vddd 0 sg13g2_buf_2
Xbt1 t1 t1s vddd 0 sg13g2_buf_2
Xbt2 t2 t2s vddd 0 sg13g2_buf_2
Xbt3 t3 t3s vddd 0 sg13g2_buf_2
Xbt4 t4 t4s vddd 0 sg13g2_buf_2
Xbt5 t5 t5s vddd 0 sg13g2_buf_2
Xbi0 i0 i0s vddd 0 sg13g2_buf_2
Xbi1 i1 i1s vddd 0 sg13g2_buf_2
Xbi2 i2 i2s vddd 0 sg13g2_buf_2
Xbi3 i3 i3s vddd 0 sg13g2_buf_2
Xbi4 i4 i4s vddd 0 sg13g2_buf_2
Xbi5 i5 i5s vddd 0 sg13g2_buf_2
