noise_trip seeded input noise through post-amplifier, RSSI and comparator
* =============================================================================
* noise_trip_tran.spice  detector transient with seeded input noise
* =============================================================================

* KLU returns no noise vectors, so the spectra that size the source run
* apart on the default solver, and this transient takes KLU for its speed.
.option klu
.include noise_trip.cir

.control
* The command sets sigma, step and stop above this line from the noise run.
shell rm -f noise_trip_tran.txt
set wr_singlescale
set wr_vecnames

* noiseless ramp, idle stretch and ramp with noise
alter vsigma dc = $sigma
save v(outp) v(outn) v(xrssi.lpfp) v(xrssi.lpfn) v(env) v(envref) v(cmp) v(sigma)
tran $step $stop 0 $step
let out = v(outp) - v(outn)
let rect = v(xrssi.lpfp) - v(xrssi.lpfn)
let margin = v(envref) - v(env)
wrdata noise_trip_tran.txt out rect margin v(cmp) v(sigma)
echo "noise_trip: transient written"
.endc

.end
