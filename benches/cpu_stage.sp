cpu_stage: CPU time of whole-stage conversions, over conversions 1 to 4 of five
.include ../design/split_stage.spice
.include stage_fixture.sp

* CLOCK
VCLK CLK_SRC 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
RCLK CLK_SRC CLK 50

* INPUT
* A slow ramp across two segments of each half, so the flash decisions and the DAC switches move.
BINP INP_SRC 0 V = {0.9 + 0.5*(-0.2 + 0.4*time/500n)}
BINN INN_SRC 0 V = {0.9 - 0.5*(-0.2 + 0.4*time/500n)}
RINP INP_SRC INP 50
RINN INN_SRC INN 50

.option klu trtol=2

.control
save v(resp_a) v(resn_a) v(resp_b) v(resn_b)
* The timers are read after conversion 0, which starts from the operating point, and at the end.
stop when time > 100n
tran 1n 500n 0 4n
rusage trantime > cpu_start.txt
rusage traniter > iterations_start.txt
delete all
resume
rusage trantime > cpu_end.txt
rusage traniter > iterations_end.txt
set cpu_start = ( `cat cpu_start.txt` )
set cpu_end = ( `cat cpu_end.txt` )
set iterations_start = ( `cat iterations_start.txt` )
set iterations_end = ( `cat iterations_end.txt` )
let conversion_s = ($cpu_end[5] - $cpu_start[5])/4
let conversion_iterations = ($iterations_end[4] - $iterations_start[4])/4
echo "conversion_s = $&conversion_s"
echo "conversion_iterations = $&conversion_iterations"
.endc
.end
