noise_trip input-referred noise that sizes the seeded source
* =============================================================================
* noise_trip.spice  noise spectra for the seeded-noise transient
* =============================================================================

.include noise_trip.cir

.control
* Old tables go first, so a run that stops early leaves none for the post.
shell rm -f noise_trip_marks.txt noise_trip_out.txt noise_trip_rect.txt
set wr_singlescale
set wr_vecnames

* comparator level, hold time and windows
save v(half) v(hold) v(step) v(t_lead) v(t_ramp) v(t_noise) v(t_second)
op
wrdata noise_trip_marks.txt v(half) v(hold) v(step) v(t_lead) v(t_ramp) v(t_noise) v(t_second)

* input-referred density and rectifier-input noise
* With dec 20 from 100 kHz, point 60 is 100 MHz; the post checks it.
delete all
noise v(outp, outn) vin dec 20 1e5 2e10
setplot noise1
wrdata noise_trip_out.txt onoise_spectrum inoise_spectrum
noise v(xrssi.lpfp, xrssi.lpfn) vin dec 20 1e5 2e10
setplot noise3
wrdata noise_trip_rect.txt onoise_spectrum
echo "noise_trip: spectra written"
.endc

.end
