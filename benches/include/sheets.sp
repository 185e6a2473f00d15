* Kit parameters of the passive models that a crossing row moves
* A row's at can set a parameter only where the deck names it, so each is named here.
.param sheet_rppd = {rsh_rppd}
.param sheet_rsil = {rsh_rsil}
.param sheet_rhigh = {rsh_rhigh}
.param capacitance_area = {cap_carea}
.param capacitance_parasitic = {cap_cpara}
