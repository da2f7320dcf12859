noise: noise figure of lna in one profile over its band, with the source resistor at 290 K, after the tank calibration

.include $ROOT/benches/lna.inc
.include $ROOT/benches/package.inc

vsource source 0 dc 0 ac 1
rs source package {rsource}
rload rfout 0 {rload} noisy=0

.include $ROOT/benches/calibrate.inc

.csparam rsource={rsource}

.control
set num_threads=1

* The source resistor is held at 290 K through dtemp at every corner, because ngspice 45 ignores the temp= of a
* resistor. A source at the corner temperature reads the noise figure low when hot and high when cold.
let source_dtemp = 16.85 - $temp
alter rs dtemp = $&source_dtemp

* both band edges are points of the sweep
noise v(rfout) vsource lin 101 $&flow $&fhigh
setplot noise1

* noise factor from the input-referred noise against that of rsource at 290 K
let nf = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * rsource))

set wr_singlescale
set wr_vecnames
wrdata noise_figure.txt nf
.endc
.end
