# Buffer testbench: transient run twice

With a .tran line in the netlist and run in the control block, ngspice in batch mode ran the transient a second time after the control block ended. That doubled the CPU time (about 130 s a pass at the time), and in the second pass every .meas line with param failed with "insertnumber: fails". Netlist .meas lines on their own also start the second pass. The testbench now starts the transient from the control block and takes every measurement there with meas and let, so each runs once and a measure that finds nothing stops the run with an error. rusage totaltime printed nothing in this set-up, so rusage time comes before it and reports the analysis time.
