* typical sample 2
.option seed=2 method=gear
.temp 25
