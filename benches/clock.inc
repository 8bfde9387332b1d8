* Clock of every bench. The macro's clock may run 45 to 55% high, and 55% is
* the end that shortens the low phase, in which the word line must rise before
* sae fires and a write must flip its cell.
.param clock_period=5n clock_duty=0.55
.param clock_high={clock_duty * clock_period} clock_low={clock_period - clock_high}
