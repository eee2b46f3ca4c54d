* placeholder, replaced by the design
.subckt bootsw vin vout phi phib vdd vss
.ends
