hammock-gain gain: differential gain at 1 MHz at every code

.param code=0 trim=32 itrim=32 ocalon=0 calon=0 doneon=1 tclk=1
.include bench/common/supply.spice
.include bench/common/state.spice
.include bench/common/code.spice
.include bench/common/fixture.spice

Vsig vsig 0 dc 0 ac 1
Ecmp srcp vicm vsig 0 0.5
Ecmn srcn vicm vsig 0 -0.5

.control
set num_threads=1

* The operating point takes ngspice's own order (direct Newton, then gmin stepping, then source
* stepping). Skipping gmin stepping saved iterations, but source stepping failed at ss_cold under
* the planted select_bit_copied fault (note on what the benches cost).

* The pins are moved with alter, not alterparam, because a reset parses the whole deck again.
* The supply is read from its source, as each ac finds its own operating point.
let vtop = @vdd[dc]
set vtop = "$&vtop"
echo "# gain_db per gain code" > gain.txt
foreach c 0 1 2 3 4 5
  foreach k 1 2 3 4 5
    let level = ($c ge $k)*$vtop
    alter vg$k = $&level
  end
  ac lin 1 1e6 1e6
  let g = db(mag(v(outp)-v(outn)))
  echo "$c $&g" >> gain.txt
end
.endc
.end
