* 32 MHz reference through 50 Ohm, for the loop, nsel and spo decks and the model's start run
* A squared sine, as from a TCXO's clipped output, because the pulse source's corners stopped the
* looser step settings. Its mid-point slope is a 200 ps ramp's (vddd/2 x 50 x 2 pi x 32 MHz =
* vddd/199 ps), and it rises through vddd/2 at delay.
.subckt refclock ref params: delay=2.1n period=31.25n
brefs refs 0 v={vddd/2}*(1+tanh(50*sin(2*pi*(time-delay)/period)))
rref refs ref 50
.ends refclock
