# Run bench left the controller unreset

The whole run held rst_n low from time 0 and raised it at 150 ns, while the bench clock only started just before en at 2.1 us. The controller's flops reset on the falling edge of rst_n or on a clock edge while it is low, and Icarus saw neither, so they stayed unknown until en. The dac_bridge passes an unknown as 0, and the DAC sat at trim 000000 from power-up to en. That is 35.9 mV of output offset at code 0 before calibration, against 0.3 mV at the reset code 100000, and silicon would have reset. The search itself loads 100000 at en, so the figures after calibration never showed it.

rst_n now rises with the supply and pulses low from 120 to 150 ns, which gives the flops their edge. The bench prints `trim_before_en`, the code on the DAC's pins 10 ns before en rises, and the own row trim_reset holds it at 32. `signoff sim signoff/hammock_gain.toml run --corner typ` (schematic) prints 32, and done_ns (345.3 ns) and the six gains are the same as before within 0.0001 dB.
