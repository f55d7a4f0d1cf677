<!--
---------------------------------------------------------------------------
ctrl-cosim.md    controller co-simulation under d_cosim, problems met
---------------------------------------------------------------------------
-->

# Controller co-simulation notes

## 1 Build and run

The controller runs in ngspice's d_cosim with simulation="ivlng", which loads libvvp and ivlng.vpi from /usr/local/lib/ngspice. The .vvp file is a plain Icarus build of the wrapper, and sim_args names it by its path from the folder ngspice runs in.

    mkdir -p build/ctrl
    iverilog -g2012 -s ctrl_cosim -o build/ctrl/ctrl_cosim.vvp rtl/ctrl_cosim.sv rtl/ctrl.sv
    cd build/ctrl && ngspice -b ../../benches/ctrl_edges.sp

The folder ngspice runs in also needs the usual .spiceinit that loads the PSP models.

## 2 Unknown clock state from adc_bridge

The first run counted slots about 25% too fast. adc_bridge passes an unknown state while its input is between in_low and in_high, and Verilog counts both 0 to x and x to 1 as a rising edge, so the slot counter advanced twice on some clock edges. Setting in_low and in_high both to vdd/2 removes the unknown state.

## 3 Default delays

The outputs came about 1 ns late against the clock, because adc_bridge (rise_delay, fall_delay) and d_cosim (delay) default to 1 ns. The bridge delays are set to 1 ps. d_cosim gets 10 ps, since 1 ps made it warn of an impossible output delay on the first time step.

## 4 Cost

The demo at tt (3 conversions, 320 ns) takes about 10 s on one thread. Against the same 15 buffers driven by pulse sources over 2 us, the co-simulated controller with its bridges added 12.7 s per us (71.5 s against 46.1 s). d_cosim and the bridges alone, with no transistors, take 0.7 s per us, and the rest comes from about 20% more Newton iterations and more rejected time points around the output events.
