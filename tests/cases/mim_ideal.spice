* Ideal stand-ins for the MIM capacitor, for the capacitance bench's own tests
* Ports TOP BOT SHIELD as in the default cell; 3.3 pF between the plates.

.subckt mim_ideal TOP BOT SHIELD
c1 TOP BOT 3.3p
.ends

* bottom plate's own capacitance to the shield and to ground
.subckt mim_ideal_bottom TOP BOT SHIELD
c1 TOP BOT 3.3p
c2 BOT SHIELD 10p
c3 BOT 0 10p
.ends

* plates swapped, so a bottom-plate parasitic of a tenth sits on TOP
.subckt mim_ideal_swapped TOP BOT SHIELD
c1 BOT TOP 3.3p
c2 TOP SHIELD 0.33p
.ends

* one port short
.subckt mim_ideal_garbled TOP BOT
c1 TOP BOT 3.3p
.ends
