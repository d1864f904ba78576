* bench fixture around hg_pga: source resistance, output loads, kit buffers on the pins

.include circuit/hg_pga.spice

Xdut vdd 0 inp inn outp outn vicm vocm ibias g1 g2 g3 g4 g5 cal ocal done clk cmp t0 t1 t2 t3 t4 t5 i0 i1 i2 i3 i4 i5 hg_pga

* 50 ohm differential source
Rsp srcp inp 25
Rsn srcn inn 25

* column ADC input, each side
Cop outp 0 0.5p
Con outn 0 0.5p

* gain bits and clock through kit buffers, from the bench logic supply vddd
Xbg1 g1 g1s vddd 0 sg13g2_buf_2
Xbg2 g2 g2s vddd 0 sg13g2_buf_2
Xbg3 g3 g3s vddd 0 sg13g2_buf_2
Xbg4 g4 g4s vddd 0 sg13g2_buf_2
Xbg5 g5 g5s vddd 0 sg13g2_buf_2
Xbclk clk clks vddd 0 sg13g2_buf_2
