loop_standin.sp closes the whole dorilo loop with ideal behavioural stand-ins for every analog block and for the kit inverters, around the real RTL co-simulated in Icarus. It is a development deck for the loop, the logic hookup and the measurement code before the transistor blocks exist, and it is not a product bench: no figure from it stands for the design. Compile dorilo_ctrl_cosim.vvp from rtl/*.sv and benches/cosim/dorilo_ctrl_cosim.sv (with PRESET_BAND and PRESET_FINE set by -P) in the folder where ngspice runs, and set ref_delay for the start error wanted.
