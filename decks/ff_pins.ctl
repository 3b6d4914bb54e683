* Pin charge of a flop at one slew: {{data}} falls and rises, then {{related}} rises and falls,
* each ramp followed by its charge window. Every source is set, so no job depends on another.
alter CLOAD = {{load}}
{{sources}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
