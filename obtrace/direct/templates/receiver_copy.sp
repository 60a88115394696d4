* copy {{k}}: {{what}}
Vs{{k}} src{{k}} 0 PULSE({{v_from}} {{v_to}} {{t0}} {{tramp}} {{tramp}} 1 2)
Rs{{k}} src{{k}} pin{{k}} {{r_drive}}
X{{k}} {{ports}} {{cell}}
{{loads}}
