* Global parameters
.option scale=1.0u
