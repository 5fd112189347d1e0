* BHARS 12T cell
.subckt bhars_cell bl blb wl wwl vdd vss
xa bl wl wwl q qb vdd vss bhars_half
xb blb wl wwl qb q vdd vss bhars_half
.ends bhars_cell
