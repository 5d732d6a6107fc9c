* supplies, reference current and the test pins held in normal mode
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iref avdd iref 100u
vtest test_drive 0 0
rten test_drive ten 100
rtsel0 test_drive tsel0 100
rtsel1 test_drive tsel1 100
rtsel2 test_drive tsel2 100
rtsel3 test_drive tsel3 100
rtsel4 test_drive tsel4 100
rtsel5 test_drive tsel5 100
rtsel6 test_drive tsel6 100
rtsel7 test_drive tsel7 100
rtsel8 test_drive tsel8 100
rtsel9 test_drive tsel9 100
rtsel10 test_drive tsel10 100
rtsel11 test_drive tsel11 100
vtpad tpad_drive 0 {vdd - 0.24}
rtpad tpad_drive tpad 50
