.subckt pad pad vcc gnd

* esd pair, about 48 fF at vcc - 0.4 V
xesdp vcc pad gnd diodevdd_2kv
xesdn vcc pad gnd diodevss_2kv

* 98 um2 of mim, about 149 fF, makes up the rest of 200 fF at tt
xcpad pad gnd cap_cmim w=9.9u l=9.9u
xcw1 pad gnd cparasitic c=5f
.ends
