* typical temp=85 sample 3
.option seed=3 method=gear
.temp 85
