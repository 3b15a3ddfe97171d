* rc edge for the interruption tests, written for ogleak
* no device models, so that the deck loads at once and the transient alone takes time
vin in 0 pwl(0 0 100p 1.8)
r1 in out 1k
c1 out 0 1p
.end
