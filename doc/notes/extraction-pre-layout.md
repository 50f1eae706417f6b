# The core's own extraction: floating nets and pre_layout

Our first extraction of the core with merged fingers (layout/extract.py) could
not be simulated. The oscillator bench at tt stopped with "Transient op
failed, timestep too small". Magic writes eleven nets that only capacitors
reach (the poly under the divider resistors' salicide block), and with no DC
path the operating point is singular. The script now ties each such net to
vss through 1e15 ohm.

The next netlist ran, but the oscillator at tt came out at 0.99141 GHz against
0.99376 GHz on signoff's extraction, and the mirror gate's ripple at 26.5 mV
against 24.1 mV. The capacitances matched node for node, so the difference was
in the devices. Magic writes no pre_layout parameter, and the kit's
sg13_lv_nmos and sg13_lv_pmos default to pre_layout=1, which lengthens the
gate overlap (lov) and the charge length (dlq) to stand in for wiring that a
schematic lacks. On an extraction that counts the wiring twice. The script now
adds pre_layout=0 to every MOS, and the same run gave 0.99379 GHz and 24.1 mV.

The first version ran the extraction inside `make layout`, which the core's
planted layout fault also runs as its build. With nbias shorted to vss the
extraction lost a port and stopped, so signoff saw a failed build and no
catch (signoff run signoff/core.toml). The extraction is now its own target,
`make extract`, which the sign-off and the benches' targets depend on, and
the fault's build makes the GDS alone for signoff's LVS to judge.
