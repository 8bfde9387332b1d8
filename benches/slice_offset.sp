intwordlinesram input offset of the drawn slice's sense amplifier, bisection on the bitline split

* split = v(bl0) - v(blb0), applied at the bitlines of column 0 and read through
* the mux. The higher bitline stays at the precharge level and the lower one sits
* |split| under it, as on a read. No mismatch is drawn, so what is left is the
* layout's own asymmetry.
.param split=0

vsup vdd 0 {vdd}

* column 0's bitlines with the source impedance of offset.sp, column 1's at VDD
vbl0 bl0_src 0 {vdd - max(-split, 0)}
rbl0 bl0_src bl0 5k
cbl0 bl0 0 25f
vblb0 blb0_src 0 {vdd - max(split, 0)}
rblb0 blb0_src blb0 5k
cblb0 blb0 0 25f
rbl1 vdd bl1 5k
rblb1 vdd blb1 5k

* precharge off, column 0 selected for read, no write
rpre_n vdd pre_n 300
rrsel_n0 0 rsel_n0 300
rrsel_n1 vdd rsel_n1 300
rwsel0 0 wsel0 300
rwsel1 0 wsel1 300
rwde 0 wde 300
rdq 0 dq 300

* sae, 100 ps edge through 300 ohm
vsae sae_src 0 pulse(0 {vdd} 300p 100p 100p 20n 40n)
rsae sae_src sae 300

xslice0 bl0 blb0 bl1 blb1 pre_n rsel_n0 rsel_n1 wsel0 wsel1 wde dq sae dout vdd 0 column_slice

* inv_1 input and about 5 fF of wire
cdout dout 0 7f

* Probes under the names that measure/offset.py reads. They load nothing.
einp inp 0 xslice0.sbl 0 1
einn inn 0 xslice0.sblb 0 1
es_n s_n 0 xslice0.s_n 0 1
er_n r_n 0 xslice0.r_n 0 1

.ic v(xslice0.xol_q)=0

.save v(vdd) v(sae) v(inp) v(inn) v(s_n) v(r_n) v(dout)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bracket and halvings as in offset.sp
set low = -0.6
set high = 0.6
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
