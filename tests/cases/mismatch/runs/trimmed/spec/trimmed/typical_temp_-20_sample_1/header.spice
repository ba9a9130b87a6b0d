* typical temp=-20 sample 1
.option seed=1 method=gear
.temp -20
