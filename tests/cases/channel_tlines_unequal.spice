* the two lines' delays differ
.subckt channel_short nearp nearn farp farn
tp nearp 0 farp 0 z0=50 td=7.522632657723e-10 rel=10
tn nearn 0 farn 0 z0=50 td=7.6e-10 rel=10
.ends channel_short
