* The cells of bench dc
* lectia_ota, extracted by Magic
.subckt lectia_ota vdd vss inp inn out vbp pdi pdb
.ends lectia_ota
* lectia_feedback
.subckt lectia_feedback out inn vss
.ends lectia_feedback
