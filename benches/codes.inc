* default code pair, used by every bench
.param rcode=7 wcode=0

* code pins as bits
.param rcode0={rcode-2*floor(rcode/2)} rcode1={floor(rcode/2)-2*floor(rcode/4)} rcode2={floor(rcode/4)}
.param wcode0={wcode-2*floor(wcode/2)} wcode1={floor(wcode/2)-2*floor(wcode/4)} wcode2={floor(wcode/4)}
