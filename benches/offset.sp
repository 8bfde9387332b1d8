intwordlinesram sense amplifier input offset, bisection on the input split

* split = v(inp) - v(inn). The higher input stays at the precharge level and
* the lower one sits |split| under it, as on a read.
.param split=0

vsup vdd 0 {vdd}

* sense lines, bitline-like source impedance
vinp inp_src 0 {vdd - max(-split, 0)}
rinp inp_src inp 5k
cinp inp 0 25f
vinn inn_src 0 {vdd - max(split, 0)}
rinn inn_src inn 5k
cinn inn 0 25f

* sae, 100 ps edge through 300 ohm and its wire
vsae sae_src 0 pulse(0 {vdd} 300p 100p 100p 20n 40n)
rsae sae_src sae 300
csae sae 0 8f

xsense inp inn sae s_n r_n vdd 0 sense_amp
xlatch s_n r_n dout vdd 0 output_latch

* inv_1 input and about 5 fF of wire
cdout dout 0 7f

* The latch starts every step holding 0. Only the low node is set, because
* .ic takes no expression of vdd.
.ic v(xlatch.q)=0

.save v(vdd) v(sae) v(inp) v(inn) v(s_n) v(r_n) v(dout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The bracket is kept in control variables, because every tran opens a new
* plot and the vectors of the last one are gone.
* The bracket is four times the split budget, so a lopsided latch is still
* measured rather than left outside it.
set low = -0.6
set high = 0.6

* both ends of the bracket, then twelve halvings to 0.3 mV
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let where = ($low + $high) / 2
  if $index = 0
    let where = $low
  end
  if $index = 1
    let where = $high
  end
  set where = "$&where"
  alterparam split = $where
  reset
  tran 10p 8n
  let last = length(time) - 1
  if v(s_n)[last] < v(r_n)[last]
    set high = "$where"
  else
    set low = "$where"
  end
  wrdata offset_step{$index}.dat v(vdd) v(sae) v(inp) v(inn) v(s_n) v(r_n) v(dout)
end
.endc

.end
