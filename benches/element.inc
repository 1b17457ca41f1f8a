* ============================================================================
* element.inc  PZT element on the row bus, Butterworth-Van Dyke
* ============================================================================
* Series resonance at 7.5 MHz, about 45% bandwidth; drive is the acoustic source.
.subckt pzt_element bus drive
c0 bus 0    1.2p
rm bus mot1 6.8k
lm mot1 mot2 317u
cm mot2 drive 1.42p
.ends pzt_element

* the same with a noiseless Rm, for input-referred noise without the element's own
.subckt pzt_element_quiet bus drive
c0 bus 0    1.2p
rm bus mot1 6.8k noisy=0
lm mot1 mot2 317u
cm mot2 drive 1.42p
.ends pzt_element_quiet
