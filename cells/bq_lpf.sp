* bq_lpf: passive third-order loop filter
.subckt bq_lpf in out vss
* integrating branch, zero at 1/(2 pi R2 C2) = 96 kHz
xr2 in mid vss rppd w=2u l=42.3u        $ R2 5.5k, 2 um wide for matching and 1/f noise
xc2a mid vss cap_cmim w=129u l=129u     $ C2 300 pF as 12 x 25 pF
xc2b mid vss cap_cmim w=129u l=129u
xc2c mid vss cap_cmim w=129u l=129u
xc2d mid vss cap_cmim w=129u l=129u
xc2e mid vss cap_cmim w=129u l=129u
xc2f mid vss cap_cmim w=129u l=129u
xc2g mid vss cap_cmim w=129u l=129u
xc2h mid vss cap_cmim w=129u l=129u
xc2i mid vss cap_cmim w=129u l=129u
xc2j mid vss cap_cmim w=129u l=129u
xc2k mid vss cap_cmim w=129u l=129u
xc2l mid vss cap_cmim w=129u l=129u
xc1 in vss cap_cmim w=100u l=100u       $ C1 15 pF, ripple pole
* third pole, C3 kept below C1/5 so it barely loads C1
xr3 in out vss rppd w=2u l=15.3u        $ R3 2k
xc3 out vss cap_cmim w=36.5u l=36.5u    $ C3 2 pF, 1 pF of varactor adds to it
.ends bq_lpf
