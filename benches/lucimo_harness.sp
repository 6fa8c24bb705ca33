* Lucimo bench surroundings shared by the whole-modulator benches: the macro,
* its references, bias, input, clock, reset and trim pins. The deck that
* includes this file supplies VDD, xin, code and trst, and trst must be 80 ns
* past a multiple of 200 ns for the step guard below.

* 100 ps stands for the flops' clock-to-output; with 10 ps some runs stopped with
* "timestep too small" about 1 ns after a clock edge
.model clkgen_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lucimo_clkgen.vvp"] delay=100p

.include circuits/integrator1.sp
.include circuits/integrator2.sp
.include circuits/lucimo_core.sp

XDUT VDD 0 VINP VINN VCM VREFP VREFN IBIAS CLK RSTN T0 T1 T2 T3 TEN DOUT lucimo_core

* references from a bench buffer with decoupling
VVCM VCMS 0 0.5
RVCM VCMS VCM 10
CVCM VCM 0 100p
VVRP VRPS 0 0.85
RVRP VRPS VREFP 10
CVRP VREFP 0 100p
VVRN VRNS 0 0.15
RVRN VRNS VREFN 10
CVRN VREFN 0 100p

* bias current from the bench, with its source impedance
IBS VDD IBIAS 5u
RIBS VDD IBIAS 20meg

* differential DC input from the sensor buffer
VINPS VINPSRC 0 {0.5 + 0.25*xin}
RINP VINPSRC VINP 100
VINNS VINNSRC 0 {0.5 - 0.25*xin}
RINN VINNSRC VINN 100

* 20 MHz clock and reset
* The clock's edges are smooth (1 ns from 10 to 90 %, 50 % duty) and set no
* breakpoints: after each breakpoint ngspice restarts from a tenth of the step
* and takes some eight steps to grow back, which cost about 15 % of the run.
BCLK CLKS 0 v={vdd/2*(1 + tanh(17.5*sin(2*pi*20e6*(time - 0.5n))))}
RCLK CLKS CLK 50
VRST RSTS 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
RRST RSTS RSTN 1k

* time-step guard for the comparator's regeneration
* A long step across the StrongARM's regeneration can drive Newton to NaN in
* the kit's OSDI models, which have no limiting, and ngspice 45 retries from
* that NaN down to the minimum step. Corners every 300 ps on an isolated node,
* from 0.1 to 1.6 ns after each sampling edge (100.5 ns and every 200 ns
* after), restart the step at a tenth of their spacing each time, so no step
* there exceeds about 150 ps.
VSTEP STEPGUARD 0 pwl(100n 0 100.6n 1 100.9n 0 101.2n 1 101.5n 0 101.8n 1 102.1n 0 300n 0) r=100n
RSTEP STEPGUARD 0 1meg

* trim code and trim mode, static
.include benches/trim_code.sp
.param trim_en=0
VTEN TEN 0 {vdd*trim_en}

* DOUT into the next chip's input
CDOUT DOUT 0 50f
