* couplings of a small two-half block, in farads
C1 O1P xota_pbias 2e-15
C2 O1N xota_pbias 18e-15
C3 xota_vcm_sense xota_ccn 20e-15
C4 xota_vcm_sense xota_ccp 5e-15
C5 S1P VSS 100e-15
C6 S1N VSS 100e-15
C7 O1P O1N 48e-15
C8 PHI1 xota_vcm_sense 4e-15
