* the ramp run: the same point again, finely stepped, over the input ramp and the output's
* first response; its samples stand for the transient's own up to its end
* (obtrace.char.stepping.ramp_run)
tran {{rstep}} {{rstop}} 0 {{rstep}}
wrdata {{wave}} v({{related_pin}}) v({{pin}}) i(vload_{{pin}}) i(v{{related_pin}})
destroy all
