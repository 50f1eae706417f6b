# The integrator's hold switch lost to the OTA at slow_cold

The integrator is held at "R on" from EN low until the detector is armed. The
first hold was a 1/0.13 um PMOS to VDD, then one to VB with its well at VDD. At
slow_cold with 40 uA the integrator sat 0.3 to 0.45 V under VB through most of
the arming delay, and the amplitude in the steady window was 0.677 V against
0.760 V with the regulated half fed from the bench (the oscillator bench on
the schematic core, `signoff sim CONFIG oscillator --corner slow_cold
--samples 0 --at iref=40u`, with a working configuration that listed the
regulator among the cells).

## Cause

Two things. Just after EN the hold node rises ahead of the target tap, so the
OTA sank up to its full 20 uA into the held node. And the PMOS, with VB near
0.75 V on its source and its well at VDD, had a threshold raised by body
effect to near its gate drive at ss and -40 C, so it could not hold against
that current.

## Fix

The OTA's sinks now return through an NMOS switch that the armed signal
closes, so the OTA draws nothing until the hold ends. The hold switch is a
4/0.13 um PMOS to VB in its own well at VB. The integrator now follows VB
within a few tens of mV while the detector arms.
