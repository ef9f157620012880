* jortia bench fixture: the sources and loads (sources.inc) around the top cell, which the deck
* includes before this file (.include ../circuits/jortia.sp).
.include sources.inc
XDUT in out iref t0 t1 t2 t3 vdd 0 jortia
