# Macro bench passed an unqualified clock

The first macro bench read enable_to_clock_ns, duty_pct and divide_ratio from
CLKOUT alone. A clock gate that opens while ckdiv is high cuts the first pulse,
and divide_ratio skips the first four periods, so it still read 4. A gate left
open from the first burst would start CLKOUT in the second burst as soon as
ckdiv runs, and taking the worse burst hides nothing when the early edge makes
that burst look faster. Every row would have passed while the MCU got an
unqualified clock.

The bench now gives no value unless CLKOUT stays below 10% of VDD from EN
rising until READY and again from one divided period after EN falls, and its
first high and low phases are at least 90% of the steady ones
(measure/macro.py). It first did so in both of two bursts; since the macro
bench runs one burst (doc/notes/simulation-time.md), the stop bench applies
the same test to its later burst, 100 ns after a stop while running
(measure/modes.py). tests/test_measure.py plants an early clock, a runt first
pulse and a clock that is not held after EN falls in synthetic bursts.

We also ran the real macro once at tt with the clock-gate latch taking the
inverse of ckdiv on its gate input, so that it is open while ckdiv is high (a
copy of the buffer outside the project). The first CLKOUT high phase came out
at 1.47 ns against 2.0 ns and the bench gave no value. In the product the
latch is open while ckdiv is low, and EN low resets it together with the
divider (ckdiv low) and the qualifier (clk_en low), so no state carries into
the next burst.
