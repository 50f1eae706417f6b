# Buffer: CLKOUT duty cycle below 50%

The first cut drove CLKOUT with a kit and2_1 and buf_4, and gave 48.2% at tt and 47.1% at slow_cold. The rising delays of ckdiv (the flip-flop's Q, 288 ps against 251 ps falling at tt) and of the AND (98 ps against 82 ps) are both longer than the falling ones, and buf_4 added its own difference in the same direction. The driver is now a pair of our own inverters, with a strong pull-down in the first and a narrow NMOS in the second, so that its falling delay is about 50 ps longer than its rising one. The duty cycle is now 49.7% to 50.3% over the corners.
