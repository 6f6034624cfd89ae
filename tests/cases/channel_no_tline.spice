* a delay-free channel with no lossless line
.subckt channel_short nearp nearn farp farn
rp nearp farp 1
rn nearn farn 1
.ends channel_short
