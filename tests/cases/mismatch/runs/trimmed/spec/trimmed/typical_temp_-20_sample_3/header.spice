* typical temp=-20 sample 3
.option seed=3 method=gear
.temp -20
