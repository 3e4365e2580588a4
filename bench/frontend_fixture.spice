.include bench/frontend_chain.spice

* SUM HELD AT VCM
vsum SUM 0 {0.7*vdd}
