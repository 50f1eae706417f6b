# Detector trips on no swing after EN

The first detector cut tripped at tt with no gate swing at all, on the first ckdiv edge after EN. When the clamps release, the hold node is pulled up at once by its followers, while the reference charges through the offset resistance into its capacitor and needs several nanoseconds. At the first edge the reference was still at 0.18 V against 0.41 V on the hold node.

The StrongARM clock is now gated by an arming delay. A 150 fF capacitor is precharged to VDD while EN is low and is discharged by one 5 uA mirror unit after EN rises, and an inverter releases the clock when it crosses. This takes about 20 ns at tt and 27 ns at slow_cold, by which time the reference is within a few mV of its final value. In the macro the swing takes longer than that to reach the threshold, so the delay costs nothing there. In the detector testbench ckdiv starts 1 ns after EN, and det stays low through the 0.10 V run at all five corners.
