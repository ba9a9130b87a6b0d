* typical sample 3
.option seed=3 method=gear
.temp 25
