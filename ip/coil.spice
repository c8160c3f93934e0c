* ------------------------------------------------------------------------------
* coil.spice   matching coil as a shorted S-CPW stub
* ------------------------------------------------------------------------------
*
* A coil is a stub of the line's cross-section with its far end on an RF
* short. To first order in the losses a shorted stub of electrical length bl,
* line loss r = R'/(w L') and oxide loss tand reads
*
*   1/Q = r (bl sec^2 + tan)/(2 tan) + tand (bl sec^2 - tan)/(2 tan)
*
* at its input, well under the line's Q for a stub as long as these. The
* line's loss is therefore set from this, so that every coil has the Q of 10
* at 30 GHz that the lumped coils had.

.subckt coil a b vss len=300u q=10 tand=0.005
.param bl    = {6.2832*30e9*sqrt(scpw_eeff)/2.998e8*len}
.param tn    = {tan(bl)}
.param sec2  = {1/cos(bl)^2}
.param rline = {(1/q - tand*(bl*sec2 - tn)/(2*tn))*2*tn/(bl*sec2 + tn)}
XL1 a b vss swcpw len={len} q={1/rline} tand={tand}
.ends coil
