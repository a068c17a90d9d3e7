# test sizes for tests/compare.test: one load and C_out at each corner
set predict(tt,0.01,1e-06,gain_db) 90
set predict(tt,0.01,1e-06,ugf_hz) 2e+05
set predict(tt,0.01,1e-06,pm_deg) 80
set predict(tt,0.01,1e-06,psrr1m_db) 50
set predict(ss_hot,0.01,1e-06,gain_db) 88
set predict(ss_hot,0.01,1e-06,ugf_hz) 1.5e+05
set predict(ss_hot,0.01,1e-06,pm_deg) 82
set predict(ss_hot,0.01,1e-06,psrr1m_db) 48
set predict(ff_cold,0.01,1e-06,gain_db) 92
set predict(ff_cold,0.01,1e-06,ugf_hz) 3e+05
set predict(ff_cold,0.01,1e-06,pm_deg) 78
set predict(ff_cold,0.01,1e-06,psrr1m_db) 52
