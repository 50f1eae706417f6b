# Detector threshold spread over corners

The first threshold was a fixed IR step, 5 uA mirrored from nbias into about 14 kohm of rppd above the replica. The ramped-amplitude bench tripped at 129 mV a side at slow_cold, 163 mV at tt, 165 mV at slow_hot and 191 mV at fast_hot. The step moved the wrong way on both axes. The 0.4 um mirror units give 3.8 uA at slow_cold and 5.6 uA at fast_hot for a nominal 5 uA, and rppd adds its own 10%. Meanwhile the rise of the hold node for a 0.15 V peak fell from 73 mV at slow_cold to 55 mV at fast_hot, mostly with temperature.

The rise needed for a given peak tracks the replica's VGS within about 8% at every corner, so the reference is now a tap at one sixth of a rppd divider from VB down to the replica. The mirrored offset current and its PMOS mirror are gone. The ramped trip is now 153 to 163 mV a side at all five corners. Note that the divider loads VB with about 1.8 uA at tt (0.36 V across 195 kohm).
