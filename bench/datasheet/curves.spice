hammock-gain curves: response at every gain code and input noise against frequency

.include bench/common/ac.spice

.control
set num_threads=1

* wrdata reads $c.txt as one variable, so the extension comes from its own
set suffix = .txt
foreach c 0 1 2 3 4 5
  alterparam code=$c
  reset
  ac dec 40 1e5 3e9
  let h = v(outp)-v(outn)
  wrdata ac_code$c$suffix h
end

* plots are numbered across analyses, and the spectrum is the one before the integrated noise
alterparam code=5
reset
noise v(outp,outn) Vsig dec 10 1e5 1e9
setplot previous
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
