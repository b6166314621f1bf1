* the array as its schematic: master_n, feeder, master_p and one sink as cell instances
.subckt rudbias_mirrors VDD VSS nb pb nbf pbf msn msp ISNK50_0
Xmn nb nb xmn xmn pb VDD VSS rudbias_rgcn n=2
Xfd pb nb xfd xfd pb VDD VSS rudbias_rgcn n=2
Xmp pb pb xmp
+ xmp nb VDD VSS rudbias_rgcp n=10
Xs0 ISNK50_0 nbf xs0 xs0 pb VDD VSS rudbias_rgcn n=10
XMsn msn nb VSS VSS sg13_hv_nmos w=1.5u l=19u
.ends rudbias_mirrors
