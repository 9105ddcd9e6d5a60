.include filter_lvt.spice
.include replica_lvt.spice
.include buffer.spice

.subckt core_lvt inp inn outp outn refp refn hpp hpn vcm vctl vbp b0 b1 b2 b3 b4 vdd vss
xfilter inp inn x2p x2n vcm vctl vbp b0 b1 b2 b3 b4 vdd vss filter_lvt
xbuffer x2p x2n outp outn vctl vdd vss buffer
xreplica refp refn hpp hpn vcm vctl vbp b0 b1 b2 b3 b4 vdd vss replica_lvt

* unloaded twin of the output buffer, so the replica's high-pass node carries the same follower load as x2
xtwin hpp hpn twinp twinn vctl vdd vss buffer

.ends core_lvt
