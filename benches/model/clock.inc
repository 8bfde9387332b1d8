* Clock of the model bench's block decks and of the model's own read. The
* macro's clock may run 45 to 55% high, and 55% is the end that shortens the
* low phase in which the word line must rise before sae fires.
.param clock_period=5n clock_duty=0.55
.param clock_high={clock_duty * clock_period} clock_low={clock_period - clock_high}
