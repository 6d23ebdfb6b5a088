* Output pad and ESD

.subckt pad_esd pad vcc vss

* ESD diodes to both rails, about 95 fF at the pad's bias
XDup vcc pad vss diodevdd_4kv
XDdn vcc pad vss diodevss_4kv

* pad metal, wire load estimate: 60 um square TopMetal2 pad over substrate
* The kit's bondpad model is empty. 105 fF brings the pad to 200 fF with the diodes.
Cpad pad vss 105f

.ends pad_esd
