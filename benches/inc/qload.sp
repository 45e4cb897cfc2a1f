* qload: the next stage on a Q output, on a supply of its own
.subckt qload Q VDDL VSS
XMP y Q VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN y Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCw Q VSS cparasitic c=5f
XCy y VSS cparasitic c=1f
.ends qload
