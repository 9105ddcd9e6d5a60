.include filter.spice
.include replica.spice

.subckt core inp inn outp outn refp refn hpp hpn vcm vctl vbp vdd vss
xfilter inp inn outp outn vcm vctl vbp vdd vss filter
xreplica refp refn hpp hpn vcm vctl vbp vdd vss replica
.ends core
