* a line whose delay is not a number
.subckt channel_short nearp nearn farp farn
tp nearp 0 farp 0 z0=50 td=7.5e-10x rel=10
tn nearn 0 farn 0 z0=50 td=7.5e-10x rel=10
.ends channel_short
