# Phase-noise model notes

## Drain-noise fit pulled the floor down

The first fit of S_i(f) = S_th + A/f was a least-squares fit on the relative error over all .noise points. With points at 1 kHz, 1 MHz and 1 GHz whose flicker part falls faster than 1/f, it put S_th 30% below the 1 GHz point and missed every point by about 30%, so gamma came out low. The highest point now sets the floor, each lower point gives its own A against it, and A is their geometric mean. A lower point within 5% of the floor is refused, because its flicker part would be lost in the rounding of the printed PSD.

## Floor check divided by zero

When the highest point was still on the flicker slope, the floor computed from it could reach zero, and the error message divided by it. The check now compares the flicker part at the highest frequency with that point's PSD, so the input is refused with a ValueError.

## Tests on A^2/Hz values passed whatever the value

pytest.approx adds an absolute tolerance of 1e-12 by default, which is far larger than a PSD of 1e-22 A^2/Hz or a phase noise of 1e-16 per Hz. The comparison of equation 20 with the product of equation 13 passed with a factor of 2 planted in a copy of the module. Every relative comparison in the tests now sets abs=0, and a copy with each term altered in turn (factor 2, n against 1 - n, exponent on dw, missing ISF ratio) fails them.

## Limits of the model

The tank waveform takes harmonics 2 to 7 of one device's current pulse through the differential tank impedance. In the differential pair the even harmonics cancel in the differential voltage and appear in the common mode, which sees another impedance. With the odd harmonics alone, Gamma_eff,dc^2/Gamma_eff,rms^2 at Phi = 1.3 rad and Q_T = 18.6 drops from 0.022 to 0.0024, so the flicker term and the 1/f^3 corner would be about 10 dB and ten times lower. The figures use harmonics 2 to 7, which is the larger estimate.

Equation 19 is a series in Phi. Against the exact fundamental of the square-law pulse it is 13% low at 1.3 rad, so the exact pulse would give an excess gain of 2.65 where the series gives 3.05.
