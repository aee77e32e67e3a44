* two-node pair of ladder chains, wiring written for the pair mapping
.subckt pairpart VSS BP BN RTP TPP0 TPN0 TPP1 TPN1
X1 TPP0 bp cap_cmim l=2.66u w=2.66u
C1 TPP0 TPN0 2.5f
C2 TPP0 bp 1.25f
C3 tpn0 BN 1.5f
C4 TPP1 rtp 0.5f
C5 TPP1 VSS 3f
C6 TPN1 VREFN 1f
C7 TPN1 TPN0 2f
C8 TPP0 TPN1 0.75f
C9 TPN1 TNP1 0.25f
.ends pairpart
