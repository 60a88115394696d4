* transient {{s}}: {{what}}
{{alters}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata {{wave}} {{vectors}}
destroy all
