hammock-gain latch: input offset and hysteresis of hg_latch by bisection

* vin is the trial input, vpre the input of the decision before it
.param vin=0 vpre=20m

Vdd vdd 0 {vdd}
Vdig vddd 0 {vdd}
Vcm vcm 0 0.45

* amplifier output as the latch sees it: two load segments a side and the column ADC's 0.5 pF
Vip srcp vcm pwl(0 {vpre/2} 12n {vpre/2} 13n {vin/2})
Vin srcn vcm pwl(0 {-vpre/2} 12n {-vpre/2} 13n {-vin/2})
XRP1 srcp outp 0 rppd w=2u l=7.45u
XRP2 srcp outp 0 rppd w=2u l=7.45u
XRN1 srcn outn 0 rppd w=2u l=7.45u
XRN2 srcn outn 0 rppd w=2u l=7.45u
Cop outp 0 0.5p
Con outn 0 0.5p

Xdut vdd 0 outp outn clk cal cmp hg_latch

* 50 MHz clock and cal through kit buffers, rising edges at 1 ns and 21 ns
Vclk clks 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
Vcal cals 0 {vdd}
Xbclk clk clks vddd 0 sg13g2_buf_2
Xbcal cal cals vddd 0 sg13g2_buf_2

* the controller's input flop, which takes cmp on the falling edge
Xclkn clkn clk vddd 0 sg13g2_inv_1
Xflop decision decisionb clkn cmp vddd vddd 0 sg13g2_dfrbp_1

.control
set num_threads=1

* A search halves its window down to one cell of 16 mV / 2048 (7.8 uV). The threshold after a
* high decision is searched over all of +-8 mV in 11 halvings. The one after a low decision lies
* within a few cells of it, so its search starts on the 16 cells around it, on the same grid, and
* falls back to the whole range when that window does not hold it. That saves 7 of 22 transients.
set cell = 7.8125u
foreach previous 20m -20m
  if $previous gt 0
    set low = -8m
    set high = 8m
    set halvings = 11
    set narrow = 0
  else
    let index = floor(($afterhigh + 8m)/$cell) - 8
    if index lt 0
      let index = 0
    end
    if index gt 2032
      let index = 2032
    end
    let start = -8m + index*$cell
    let stop = start + 16*$cell
    set low = "$&start"
    set high = "$&stop"
    set halvings = 4
    set narrow = 1
  end
  set found = 0
  repeat 2
    if $found eq 0
      set lowmoved = 0
      set highmoved = 0
      set step = 0
      repeat 11
        if $step lt $halvings
          let middle = ($low + $high)/2
          alterparam vin = $&middle
          alterparam vpre = $previous
          reset
          tran 50p 32n
          meas tran vtop find v(vdd) at=32n
          meas tran vfirst find v(decision) at=12n
          meas tran vlast find v(decision) at=32n
          let first = vfirst gt vtop/2
          let wanted = $previous gt 0
          if first ne wanted
            echo "latch: the decision before the trial came out wrong"
            quit 1
          end
          if vlast gt vtop/2
            set high = "$&middle"
            set highmoved = 1
          else
            set low = "$&middle"
            set lowmoved = 1
          end
          let next = $step + 1
          set step = "$&next"
        end
      end
      if $lowmoved eq 1 and $highmoved eq 1
        set found = 1
      else
        if $narrow eq 0
          echo "latch: threshold outside the bisection range of +-8 mV"
          quit 1
        end
        set low = -8m
        set high = 8m
        set halvings = 11
        set narrow = 0
      end
    end
  end
  let threshold = ($low + $high)/2
  if $previous gt 0
    set afterhigh = "$&threshold"
  else
    set afterlow = "$&threshold"
  end
end

let after_high = $afterhigh*1e3
let after_low = $afterlow*1e3
let offset = (after_high + after_low)/2
let hysteresis = after_high - after_low
echo "threshold_after_high_mv = $&after_high"
echo "threshold_after_low_mv = $&after_low"
echo "offset_mv = $&offset"
let offset_abs = abs(offset)
echo "hysteresis_mv = $&hysteresis"
echo "offset_abs_mv = $&offset_abs"
.endc
.end
