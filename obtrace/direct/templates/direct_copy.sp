* copy {{k}}: {{what}}
Vin{{k}} in{{k}} 0 PULSE(0 0 0 1e-12 1e-12 1 2)
X{{k}} {{ports}} {{cell}}
Vl{{k}} out{{k}} ld{{k}} 0
Cn{{k}} ld{{k}} 0 0
Rw{{k}} ld{{k}} far{{k}} 1
Cf{{k}} far{{k}} 0 0
