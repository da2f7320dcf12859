ip3: two-tone intercept of lna in one profile at the band centre, after the tank calibration

.include $ROOT/benches/lna.inc
.include $ROOT/benches/package.inc

* tones on the spacing grid about the centre
.param spacing_limit = 20e6
.param tone_index = {ceil(fcentre / spacing_limit - 0.5)}
.param spacing = {fcentre / (tone_index + 0.5)}
.param fone = {tone_index * spacing}
.param ftwo = {(tone_index + 1) * spacing}

* available power per tone
.param low_dbm = -40
.param high_dbm = -34
.param amplitude_low = {sqrt(8 * rsource * 1e-3 * pow(10, low_dbm / 10))}
.param amplitude_high = {sqrt(8 * rsource * 1e-3 * pow(10, high_dbm / 10))}

* settling and one period of the spacing
.param settle = 10n
.param max_step = 8p
.param window = {1 / spacing}
.param stop_time = {settle + window}
.param save_time = {settle - 2 * max_step}

* reltol is tightened because at 1e-3 the Newton tolerance moved the intercept of a cubic test source by
* 0.04 dB. Below 1e-4 the step control jitters and raises the floor beside the tones.
.options reltol=1e-4

* The tones have unit amplitude and the gain of etones sets the level. Altering a sin source instead would pass
* its frequency through a six-digit string and move the tones off the grid.
vtoneone toneone 0 dc 0 ac 1 sin(0 1 {fone})
vtonetwo tonesum toneone dc 0 sin(0 1 {ftwo})
etones tones 0 tonesum 0 {amplitude_low}
rsource tones package {rsource}
rload rfout 0 {rload}

.csparam fone_hz={fone}
.csparam ftwo_hz={ftwo}
.csparam window_s={window}
.csparam rsource_ohm={rsource}
.csparam amplitude_high={amplitude_high}
.csparam max_step={max_step}
.csparam stop_time={stop_time}
.csparam save_time={save_time}

.include $ROOT/benches/calibrate.inc

.control
set num_threads=1
* Twelve digits go into the tone file and the samples, because a window read to six digits would leak the tones
* into the IM3 bins at about -80 dBc.
set numdgt=12
set wr_singlescale
set wr_vecnames
print fone_hz ftwo_hz window_s rsource_ohm > ip3_tones.txt

* low level
tran $&max_step $&stop_time $&save_time $&max_step
wrdata ip3_low.txt v(tones) v(rfout)
destroy all

* high level, left as the current plot
alter etones gain = $&amplitude_high
tran $&max_step $&stop_time $&save_time $&max_step
wrdata ip3_high.txt v(tones) v(rfout)
.endc

.include $ROOT/benches/stress.inc
.end
