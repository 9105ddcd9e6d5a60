.include filter.spice
.include replica.spice
.include buffer.spice

.subckt core inp inn outp outn refp refn hpp hpn vcm vctl vbp vdd vss
xfilter inp inn x2p x2n vcm vctl vbp vdd vss filter
xbuffer x2p x2n outp outn vctl vdd vss buffer
xreplica refp refn hpp hpn vcm vctl vbp vdd vss replica

* unloaded twin of the output buffer, so the replica's high-pass node carries the same follower load as x2
xtwin hpp hpn twinp twinn vctl vdd vss buffer

cwire_x2p x2p vss 10f
cwire_x2n x2n vss 10f
.ends core
