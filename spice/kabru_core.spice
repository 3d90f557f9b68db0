* kabru_core: source-follower transconductor behind an input clip at a share of the ring
* rail, into a bias generator with a floored, trimmed offset and a native-follower ring rail,
* seven-stage hybrid ring (one active-load common-source stage, six current-starved stages)
* on that rail, and seven rail-to-vdda tap restorers

.subckt kabru_core vdda vssa vin en trim0 trim1 tap0 tap1 tap2 tap3 tap4 tap5 tap6
xgm vdda vssa vclip en ibleed igm kabru_gm
xbias vdda vssa en trim0 trim1 igm ibleed vbp vbn vin vring vclip kabru_bias
xring vring vssa en vbp vbn ring0 ring1 ring2 ring3 ring4 ring5 ring6 kabru_ring

xrestore0 vdda vring vssa ring0 tap0 kabru_restorer
xrestore1 vdda vring vssa ring1 tap1 kabru_restorer
xrestore2 vdda vring vssa ring2 tap2 kabru_restorer
xrestore3 vdda vring vssa ring3 tap3 kabru_restorer
xrestore4 vdda vring vssa ring4 tap4 kabru_restorer
xrestore5 vdda vring vssa ring5 tap5 kabru_restorer
xrestore6 vdda vring vssa ring6 tap6 kabru_restorer
.ends
