Common-source stage with the amplifier's instance names, printing the .noise device summary
* run here with the kit's .spiceinit copied beside it and PDK_ROOT, PDK set
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.subckt pair g out
Xmp out g 0 0 sg13_lv_nmos w=10u l=1u ng=2
.ends
.subckt dut g out vdd
Xpair g out pair
Rl vdd out 2k
.ends
Vdd vdd 0 1.2
Vsig sig 0 DC 0.6 AC 1
Rsp sig g 1k
Xdut g out vdd dut
.noise v(out) Vsig lin 1 10e6 10e6 1
.control
set num_threads=1
run
echo "# ngspice .noise summary of noise_cs.cir (print all in noise1), densities in V/rtHz" > noise_cs.txt
print all >> noise_cs.txt
set sqrnoise
run
echo "# ngspice .noise summary of noise_cs.cir with sqrnoise set, densities in V^2/Hz" > noise_cs_sqr.txt
print all >> noise_cs_sqr.txt
.endc
.end
