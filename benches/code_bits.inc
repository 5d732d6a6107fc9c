* code bits from one source, stepped or swept by the bench
* The code is read 0.001 high so that floor never sits on an integer, where its
* derivative is undefined and the operating point fails.
vcode code 0 0
bd0 d0_drive 0 v = {dvdd} * (floor((v(code) + 0.001)) - 2 * floor((v(code) + 0.001) / 2))
bd1 d1_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 2) - 2 * floor((v(code) + 0.001) / 4))
bd2 d2_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 4) - 2 * floor((v(code) + 0.001) / 8))
bd3 d3_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 8) - 2 * floor((v(code) + 0.001) / 16))
bd4 d4_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 16) - 2 * floor((v(code) + 0.001) / 32))
bd5 d5_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 32) - 2 * floor((v(code) + 0.001) / 64))
bd6 d6_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 64) - 2 * floor((v(code) + 0.001) / 128))
bd7 d7_drive 0 v = {dvdd} * (floor((v(code) + 0.001) / 128) - 2 * floor((v(code) + 0.001) / 256))
rd0 d0_drive d0 100
rd1 d1_drive d1 100
rd2 d2_drive d2 100
rd3 d3_drive d3 100
rd4 d4_drive d4 100
rd5 d5_drive d5 100
rd6 d6_drive d6 100
rd7 d7_drive d7 100
