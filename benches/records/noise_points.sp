* records: the whole filter's differential input-referred noise at its trimmed codes, at eleven
* frequencies from 2.2 to 2.7 GHz and at f0, against the source's open-circuit voltage
* benches/records/noise_band.py puts the corner's models, the cells and .csparam fc_trim,
* qc_trim and f0_trim (the filter block's trim at this corner) in front

.include ../fixture.sp
vin src 0 dc 0 ac 1

.control
* no save list: .noise would keep no data (docs/notes.md, Benches)
setplot const
alter vfcode dc = fc_trim
alter vqcode dc = qc_trim
* the source, supply and code resistors are noiseless: only the IP's own noise counts
noise v(outp, outn) vin lin 11 2.2e9 2.7e9
* the spectrum: the plot before the integrated noise
setplot previous
wrdata noise_band.txt inoise_spectrum
setplot const
* one point: ngspice makes no integrated plot, so the spectrum is the current one (as the
* filter block reads it)
noise v(outp, outn) vin lin 1 $&f0_trim $&f0_trim
wrdata noise_f0.txt inoise_spectrum
.endc

.end
