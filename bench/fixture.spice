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

* bias generator: 1:1 sg13_hv PMOS mirror on the supply, Vref reads the pin current
* istep is a relative step of the reference at tstep, in transients only
.subckt biasgen iref feed vss iset=300u istep=0 tstep=1
Iset  gate vss  dc {iset} pwl(0 {iset} {tstep} {iset} {tstep+100p} {iset*(1+istep)})
XMa   gate gate feed feed sg13_hv_pmos w=20u l=1u ng=2 as=3.4p ad=3.8p ps=24.4u pd=20.38u
XMb   nout gate feed feed sg13_hv_pmos w=20u l=1u ng=2 as=3.4p ad=3.8p ps=24.4u pd=20.38u
Vref  nout iref 0
.ends biasgen
