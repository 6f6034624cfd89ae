* two lossless lines of 752.26 ps after a delay-free part, as model.channel writes them
.subckt channel_short nearp nearn farp farn
rp nearp midp 1
rn nearn midn 1
tp midp 0 bp 0 z0=50 td=7.522632657723e-10 rel=10
tn midn 0 bn 0 z0=50 td=7.522632657723e-10 rel=10
rfp bp farp 1
rfn bn farn 1
.ends channel_short
