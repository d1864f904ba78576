# ngspice control-language traps met in the benches

Bench faults met so far, each found because a run failed or printed a figure that could not be right.

- In a `.control` block, `>` is output redirection, so `let high = vcmp > vtop/2` wrote a file and left `high` undefined (search bench). Comparisons are written `gt`, `lt` and `ne`.
- A `let` vector belongs to the plot that was current when it was made. After `reset` and a new analysis it is gone, so the trim bench lost its three offsets. Values that must outlive an analysis are kept with `set` and read back as `$name`.
- `wrdata` and `echo` files are read by hgmeas, which refuses a header it cannot parse. The gain bench's first header line started with `*` and was read as names; comment lines start with `#`.
- Once the select driver stopped leaving a dead time, the step bench's overshoot fell to 0.07 mV at typical, and signoff reported the overshoot row as not measured, because a figure that small against a 5 mV limit looks unprefixed. The step bench lists `overshoot_mv` under `as_printed`, which tells signoff that the figure is in mV as printed.
- With the core extracted, the noise bench's split by block put 58 % of the noise in the replica group, because Magic's devices (x18, x28, ...) keep none of the schematic's names and the replica group took every hg_core device that no other pattern matched. The replica now matches its own devices by name, and an extracted core's devices fall in their own group, core. The split inside the core comes from the same bench with `--schematic`.
- The datasheet's curves bench writes one file a gain code from a `foreach` loop. `wrdata ac_code$c.txt` failed with "c.txt: no such variable", because the control language takes the dot into the variable's name. The extension is kept in its own variable and the name is written `ac_code$c$suffix`.
- Plots are numbered across every analysis of a run, so after six ac sweeps the noise spectrum was not `noise1` and `setplot noise1` failed. The curves bench uses `setplot previous`, since the integrated noise is the plot that .noise leaves current and the spectrum is the one before it. The latchnoise deck first named the wrong noise plots in the same way. Its plot numbers now follow its own order of analyses (a transient, an operating point, then three .noise runs with an ac point between the second and third), and it reads only vectors that exist in the plot it names, so a wrong number fails on the missing vector. A figure it needs after the switch is kept with `set`, as in the trim bench.
