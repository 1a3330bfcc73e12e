* external source
V1 s0 0 dc 0 external
R1 s0 0 1k
.end
