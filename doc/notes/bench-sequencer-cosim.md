# Bench sequencer could not be a second cosimulation

The first macro bench drove EN from a small SystemVerilog sequencer in a
second d_cosim instance, beside the qualifier. Icarus refused it ("This VVP
simulation has already run and can not be reused"), because libvvp holds one
simulation a process and the qualifier already has it. The sequencer then went
to Verilator through vlnggen, and ngspice crashed with a segmentation fault as
soon as the transient started, with or without `--timing`. The same crash came
from a four-bit counter in Verilator beside the Icarus qualifier, so it is the
pair of cosimulators in one process, not the sequencer.

The sequencing now sits in the deck's control block. The run stops on READY
and on each CLKOUT edge (`stop when`, then `resume`), and the EN edge times are
voltage sources that the block alters while the run is paused. A behavioural
source turns them into 100 ps ramps ahead of the kit buffer. The qualifier is
the only cosimulation in the run.
