* core, extracted by Magic
.subckt core ictl en ph0 ph1 ph2 ph3 ph4 vdd vss
C0 n0 vss 2f
C1 vdd n0 1f
C2 n0 n1 0.5f
C3 n0 x0_se 3f
C4 x0_ne n0 0.25f
C5 n0 ph0 1f
C6 xb0_mid n0 0.5f
C7 n0 ph1 4f
C8 n0 x1_se 0.75f
C9 n1 ph3 2f
C10 n2 xb1_mid 1.5f
C11 n3 x3_sn 0.2f
C12 n4 vss 6f
C13 x0_sp vdd 1f
C14 x1_sp vdd 2f
C15 x2_sp x2_se 3f
C16 x3_sp vss 4f
C17 x4_sp vss 5f
C18 x0_se vss 1f
C19 x1_se vss 1f
C20 x2_se vss 1f
C21 x3_se vss 1f
C22 x4_se vss 1f
C23 x0_ne vss 1f
C24 x1_ne vss 1f
C25 x2_ne vss 1f
C26 x3_ne vss 1f
C27 x4_ne vss 1f
C28 x0_sn vss 1f
C29 x1_sn vss 1f
C30 x2_sn vss 1f
C31 x3_sn vss 1f
C32 x4_sn vss 1f
.ends
