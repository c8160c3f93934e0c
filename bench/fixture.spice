* ------------------------------------------------------------------------------
* fixture.spice   supply package and bias generator around the macro
* ------------------------------------------------------------------------------

* package: 1 nH and 0.5 ohm from the supply; Vpin reads the supply-pin current,
* and feed, ahead of it, supplies the bias generator
.subckt package pin feed vss
Vsup  src  vss  {vdd}
Lpk   src  npk  1n
Rpk   npk  feed 0.5
Vpin  feed pin  0
.ends package

* bias generator: 1:1 sg13_hv PMOS mirror on the supply, Vref reads the pin current;
* it is wide enough to hold 300 uA within 7% down to 0.15 V across it
* istep is a relative step of the reference at tstep, in transients only
.subckt biasgen iref feed vss iset=285u istep=0 tstep=1
Iset  gate vss  dc {iset} pwl(0 {iset} {tstep} {iset} {tstep+100p} {iset*(1+istep)})
XMa   gate gate feed feed sg13_hv_pmos w=400u l=1u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
XMb   nout gate feed feed sg13_hv_pmos w=400u l=1u ng=20 as=82p ad=76p ps=448.2u pd=407.6u
Vref  nout iref 0
.ends biasgen
