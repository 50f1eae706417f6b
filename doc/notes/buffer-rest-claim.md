# Buffer rest state claimed more than it gives

The conversion stage's output device xn3o was made 15% wider than its mirror
xn3c, and its comment said that this makes o2 and ck rest low with no gate
swing. That holds on a matched die only. By Pelgrom estimates (not simulated), the
CML and conversion offsets are about 21 mV sigma at the second pair, which gives a spread of the rest
currents near 0.30 in log terms, against a skew of ln 1.15 = 0.14. On about a
third of dies the rest state is high.

Nothing depends on it. The clock gate stays closed until READY, and the
detector needs far more swing than ck does. So the size stays, and the
comment now says what the skew does and what it does not.
