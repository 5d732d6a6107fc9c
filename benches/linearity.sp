Tolvex DC code sweep, every unit its own instance

.include $ROOT/cells/tolvex_top.spice
.include $ROOT/benches/normal_mode.inc

vclk clk_drive 0 {dvdd}
rclk clk_drive clk 100

* code bits in Gray order, one plateau a code after a lead-in plateau at code 0
* The sweep is a transient from the previous code, because a level-shifter flip is a fold
* that Newton cannot cross in a DC sweep. Gray order flips one path at a time, which Newton
* follows in steps of up to 0.2 ns, and each plateau ends static, so its last point is the
* operating point of that code.
.param plateau=1u edge=0.5n
.func bit(c, w) = floor(c / w) - 2 * floor(c / (2 * w))
.func gray_bit(c, w) = abs(bit(c, w) - bit(c, 2 * w))
.func step_index(t) = floor(max(t / plateau - 1 - 1e-6, 0))
.func ramped(t, w) = gray_bit(max(step_index(t) - 1, 0), w) + (gray_bit(step_index(t), w) - gray_bit(max(step_index(t) - 1, 0), w)) * min((t - (step_index(t) + 1) * plateau) / edge, 1)
bd0 d0_drive 0 v = {dvdd} * ramped(time, 1)
bd1 d1_drive 0 v = {dvdd} * ramped(time, 2)
bd2 d2_drive 0 v = {dvdd} * ramped(time, 4)
bd3 d3_drive 0 v = {dvdd} * ramped(time, 8)
bd4 d4_drive 0 v = {dvdd} * ramped(time, 16)
bd5 d5_drive 0 v = {dvdd} * ramped(time, 32)
bd6 d6_drive 0 v = {dvdd} * ramped(time, 64)
bd7 d7_drive 0 v = {dvdd} * ramped(time, 128)

* breakpoints at 0, 0.5, 1 and 1.5 ns into every code edge, in microseconds for the 1 us
* plateau, so the steps stay below 0.2 ns while the flip runs down the chain
* A repeated pwl or a pulse source loses some of these once the steps are long, and the step
* after a lost edge end is then too long for Newton to follow the flip.
vedges edges 0 pwl(0 0
+ 2u 0 2.0005u 1 2.001u 1 2.0015u 1 3u 0 3.0005u 1 3.001u 1 3.0015u 1 4u 0 4.0005u 1 4.001u 1 4.0015u 1 5u 0 5.0005u 1 5.001u 1 5.0015u 1
+ 6u 0 6.0005u 1 6.001u 1 6.0015u 1 7u 0 7.0005u 1 7.001u 1 7.0015u 1 8u 0 8.0005u 1 8.001u 1 8.0015u 1 9u 0 9.0005u 1 9.001u 1 9.0015u 1
+ 10u 0 10.0005u 1 10.001u 1 10.0015u 1 11u 0 11.0005u 1 11.001u 1 11.0015u 1 12u 0 12.0005u 1 12.001u 1 12.0015u 1 13u 0 13.0005u 1 13.001u 1 13.0015u 1
+ 14u 0 14.0005u 1 14.001u 1 14.0015u 1 15u 0 15.0005u 1 15.001u 1 15.0015u 1 16u 0 16.0005u 1 16.001u 1 16.0015u 1 17u 0 17.0005u 1 17.001u 1 17.0015u 1
+ 18u 0 18.0005u 1 18.001u 1 18.0015u 1 19u 0 19.0005u 1 19.001u 1 19.0015u 1 20u 0 20.0005u 1 20.001u 1 20.0015u 1 21u 0 21.0005u 1 21.001u 1 21.0015u 1
+ 22u 0 22.0005u 1 22.001u 1 22.0015u 1 23u 0 23.0005u 1 23.001u 1 23.0015u 1 24u 0 24.0005u 1 24.001u 1 24.0015u 1 25u 0 25.0005u 1 25.001u 1 25.0015u 1
+ 26u 0 26.0005u 1 26.001u 1 26.0015u 1 27u 0 27.0005u 1 27.001u 1 27.0015u 1 28u 0 28.0005u 1 28.001u 1 28.0015u 1 29u 0 29.0005u 1 29.001u 1 29.0015u 1
+ 30u 0 30.0005u 1 30.001u 1 30.0015u 1 31u 0 31.0005u 1 31.001u 1 31.0015u 1 32u 0 32.0005u 1 32.001u 1 32.0015u 1 33u 0 33.0005u 1 33.001u 1 33.0015u 1
+ 34u 0 34.0005u 1 34.001u 1 34.0015u 1 35u 0 35.0005u 1 35.001u 1 35.0015u 1 36u 0 36.0005u 1 36.001u 1 36.0015u 1 37u 0 37.0005u 1 37.001u 1 37.0015u 1
+ 38u 0 38.0005u 1 38.001u 1 38.0015u 1 39u 0 39.0005u 1 39.001u 1 39.0015u 1 40u 0 40.0005u 1 40.001u 1 40.0015u 1 41u 0 41.0005u 1 41.001u 1 41.0015u 1
+ 42u 0 42.0005u 1 42.001u 1 42.0015u 1 43u 0 43.0005u 1 43.001u 1 43.0015u 1 44u 0 44.0005u 1 44.001u 1 44.0015u 1 45u 0 45.0005u 1 45.001u 1 45.0015u 1
+ 46u 0 46.0005u 1 46.001u 1 46.0015u 1 47u 0 47.0005u 1 47.001u 1 47.0015u 1 48u 0 48.0005u 1 48.001u 1 48.0015u 1 49u 0 49.0005u 1 49.001u 1 49.0015u 1
+ 50u 0 50.0005u 1 50.001u 1 50.0015u 1 51u 0 51.0005u 1 51.001u 1 51.0015u 1 52u 0 52.0005u 1 52.001u 1 52.0015u 1 53u 0 53.0005u 1 53.001u 1 53.0015u 1
+ 54u 0 54.0005u 1 54.001u 1 54.0015u 1 55u 0 55.0005u 1 55.001u 1 55.0015u 1 56u 0 56.0005u 1 56.001u 1 56.0015u 1 57u 0 57.0005u 1 57.001u 1 57.0015u 1
+ 58u 0 58.0005u 1 58.001u 1 58.0015u 1 59u 0 59.0005u 1 59.001u 1 59.0015u 1 60u 0 60.0005u 1 60.001u 1 60.0015u 1 61u 0 61.0005u 1 61.001u 1 61.0015u 1
+ 62u 0 62.0005u 1 62.001u 1 62.0015u 1 63u 0 63.0005u 1 63.001u 1 63.0015u 1 64u 0 64.0005u 1 64.001u 1 64.0015u 1 65u 0 65.0005u 1 65.001u 1 65.0015u 1
+ 66u 0 66.0005u 1 66.001u 1 66.0015u 1 67u 0 67.0005u 1 67.001u 1 67.0015u 1 68u 0 68.0005u 1 68.001u 1 68.0015u 1 69u 0 69.0005u 1 69.001u 1 69.0015u 1
+ 70u 0 70.0005u 1 70.001u 1 70.0015u 1 71u 0 71.0005u 1 71.001u 1 71.0015u 1 72u 0 72.0005u 1 72.001u 1 72.0015u 1 73u 0 73.0005u 1 73.001u 1 73.0015u 1
+ 74u 0 74.0005u 1 74.001u 1 74.0015u 1 75u 0 75.0005u 1 75.001u 1 75.0015u 1 76u 0 76.0005u 1 76.001u 1 76.0015u 1 77u 0 77.0005u 1 77.001u 1 77.0015u 1
+ 78u 0 78.0005u 1 78.001u 1 78.0015u 1 79u 0 79.0005u 1 79.001u 1 79.0015u 1 80u 0 80.0005u 1 80.001u 1 80.0015u 1 81u 0 81.0005u 1 81.001u 1 81.0015u 1
+ 82u 0 82.0005u 1 82.001u 1 82.0015u 1 83u 0 83.0005u 1 83.001u 1 83.0015u 1 84u 0 84.0005u 1 84.001u 1 84.0015u 1 85u 0 85.0005u 1 85.001u 1 85.0015u 1
+ 86u 0 86.0005u 1 86.001u 1 86.0015u 1 87u 0 87.0005u 1 87.001u 1 87.0015u 1 88u 0 88.0005u 1 88.001u 1 88.0015u 1 89u 0 89.0005u 1 89.001u 1 89.0015u 1
+ 90u 0 90.0005u 1 90.001u 1 90.0015u 1 91u 0 91.0005u 1 91.001u 1 91.0015u 1 92u 0 92.0005u 1 92.001u 1 92.0015u 1 93u 0 93.0005u 1 93.001u 1 93.0015u 1
+ 94u 0 94.0005u 1 94.001u 1 94.0015u 1 95u 0 95.0005u 1 95.001u 1 95.0015u 1 96u 0 96.0005u 1 96.001u 1 96.0015u 1 97u 0 97.0005u 1 97.001u 1 97.0015u 1
+ 98u 0 98.0005u 1 98.001u 1 98.0015u 1 99u 0 99.0005u 1 99.001u 1 99.0015u 1 100u 0 100.0005u 1 100.001u 1 100.0015u 1 101u 0 101.0005u 1 101.001u 1 101.0015u 1
+ 102u 0 102.0005u 1 102.001u 1 102.0015u 1 103u 0 103.0005u 1 103.001u 1 103.0015u 1 104u 0 104.0005u 1 104.001u 1 104.0015u 1 105u 0 105.0005u 1 105.001u 1 105.0015u 1
+ 106u 0 106.0005u 1 106.001u 1 106.0015u 1 107u 0 107.0005u 1 107.001u 1 107.0015u 1 108u 0 108.0005u 1 108.001u 1 108.0015u 1 109u 0 109.0005u 1 109.001u 1 109.0015u 1
+ 110u 0 110.0005u 1 110.001u 1 110.0015u 1 111u 0 111.0005u 1 111.001u 1 111.0015u 1 112u 0 112.0005u 1 112.001u 1 112.0015u 1 113u 0 113.0005u 1 113.001u 1 113.0015u 1
+ 114u 0 114.0005u 1 114.001u 1 114.0015u 1 115u 0 115.0005u 1 115.001u 1 115.0015u 1 116u 0 116.0005u 1 116.001u 1 116.0015u 1 117u 0 117.0005u 1 117.001u 1 117.0015u 1
+ 118u 0 118.0005u 1 118.001u 1 118.0015u 1 119u 0 119.0005u 1 119.001u 1 119.0015u 1 120u 0 120.0005u 1 120.001u 1 120.0015u 1 121u 0 121.0005u 1 121.001u 1 121.0015u 1
+ 122u 0 122.0005u 1 122.001u 1 122.0015u 1 123u 0 123.0005u 1 123.001u 1 123.0015u 1 124u 0 124.0005u 1 124.001u 1 124.0015u 1 125u 0 125.0005u 1 125.001u 1 125.0015u 1
+ 126u 0 126.0005u 1 126.001u 1 126.0015u 1 127u 0 127.0005u 1 127.001u 1 127.0015u 1 128u 0 128.0005u 1 128.001u 1 128.0015u 1 129u 0 129.0005u 1 129.001u 1 129.0015u 1
+ 130u 0 130.0005u 1 130.001u 1 130.0015u 1 131u 0 131.0005u 1 131.001u 1 131.0015u 1 132u 0 132.0005u 1 132.001u 1 132.0015u 1 133u 0 133.0005u 1 133.001u 1 133.0015u 1
+ 134u 0 134.0005u 1 134.001u 1 134.0015u 1 135u 0 135.0005u 1 135.001u 1 135.0015u 1 136u 0 136.0005u 1 136.001u 1 136.0015u 1 137u 0 137.0005u 1 137.001u 1 137.0015u 1
+ 138u 0 138.0005u 1 138.001u 1 138.0015u 1 139u 0 139.0005u 1 139.001u 1 139.0015u 1 140u 0 140.0005u 1 140.001u 1 140.0015u 1 141u 0 141.0005u 1 141.001u 1 141.0015u 1
+ 142u 0 142.0005u 1 142.001u 1 142.0015u 1 143u 0 143.0005u 1 143.001u 1 143.0015u 1 144u 0 144.0005u 1 144.001u 1 144.0015u 1 145u 0 145.0005u 1 145.001u 1 145.0015u 1
+ 146u 0 146.0005u 1 146.001u 1 146.0015u 1 147u 0 147.0005u 1 147.001u 1 147.0015u 1 148u 0 148.0005u 1 148.001u 1 148.0015u 1 149u 0 149.0005u 1 149.001u 1 149.0015u 1
+ 150u 0 150.0005u 1 150.001u 1 150.0015u 1 151u 0 151.0005u 1 151.001u 1 151.0015u 1 152u 0 152.0005u 1 152.001u 1 152.0015u 1 153u 0 153.0005u 1 153.001u 1 153.0015u 1
+ 154u 0 154.0005u 1 154.001u 1 154.0015u 1 155u 0 155.0005u 1 155.001u 1 155.0015u 1 156u 0 156.0005u 1 156.001u 1 156.0015u 1 157u 0 157.0005u 1 157.001u 1 157.0015u 1
+ 158u 0 158.0005u 1 158.001u 1 158.0015u 1 159u 0 159.0005u 1 159.001u 1 159.0015u 1 160u 0 160.0005u 1 160.001u 1 160.0015u 1 161u 0 161.0005u 1 161.001u 1 161.0015u 1
+ 162u 0 162.0005u 1 162.001u 1 162.0015u 1 163u 0 163.0005u 1 163.001u 1 163.0015u 1 164u 0 164.0005u 1 164.001u 1 164.0015u 1 165u 0 165.0005u 1 165.001u 1 165.0015u 1
+ 166u 0 166.0005u 1 166.001u 1 166.0015u 1 167u 0 167.0005u 1 167.001u 1 167.0015u 1 168u 0 168.0005u 1 168.001u 1 168.0015u 1 169u 0 169.0005u 1 169.001u 1 169.0015u 1
+ 170u 0 170.0005u 1 170.001u 1 170.0015u 1 171u 0 171.0005u 1 171.001u 1 171.0015u 1 172u 0 172.0005u 1 172.001u 1 172.0015u 1 173u 0 173.0005u 1 173.001u 1 173.0015u 1
+ 174u 0 174.0005u 1 174.001u 1 174.0015u 1 175u 0 175.0005u 1 175.001u 1 175.0015u 1 176u 0 176.0005u 1 176.001u 1 176.0015u 1 177u 0 177.0005u 1 177.001u 1 177.0015u 1
+ 178u 0 178.0005u 1 178.001u 1 178.0015u 1 179u 0 179.0005u 1 179.001u 1 179.0015u 1 180u 0 180.0005u 1 180.001u 1 180.0015u 1 181u 0 181.0005u 1 181.001u 1 181.0015u 1
+ 182u 0 182.0005u 1 182.001u 1 182.0015u 1 183u 0 183.0005u 1 183.001u 1 183.0015u 1 184u 0 184.0005u 1 184.001u 1 184.0015u 1 185u 0 185.0005u 1 185.001u 1 185.0015u 1
+ 186u 0 186.0005u 1 186.001u 1 186.0015u 1 187u 0 187.0005u 1 187.001u 1 187.0015u 1 188u 0 188.0005u 1 188.001u 1 188.0015u 1 189u 0 189.0005u 1 189.001u 1 189.0015u 1
+ 190u 0 190.0005u 1 190.001u 1 190.0015u 1 191u 0 191.0005u 1 191.001u 1 191.0015u 1 192u 0 192.0005u 1 192.001u 1 192.0015u 1 193u 0 193.0005u 1 193.001u 1 193.0015u 1
+ 194u 0 194.0005u 1 194.001u 1 194.0015u 1 195u 0 195.0005u 1 195.001u 1 195.0015u 1 196u 0 196.0005u 1 196.001u 1 196.0015u 1 197u 0 197.0005u 1 197.001u 1 197.0015u 1
+ 198u 0 198.0005u 1 198.001u 1 198.0015u 1 199u 0 199.0005u 1 199.001u 1 199.0015u 1 200u 0 200.0005u 1 200.001u 1 200.0015u 1 201u 0 201.0005u 1 201.001u 1 201.0015u 1
+ 202u 0 202.0005u 1 202.001u 1 202.0015u 1 203u 0 203.0005u 1 203.001u 1 203.0015u 1 204u 0 204.0005u 1 204.001u 1 204.0015u 1 205u 0 205.0005u 1 205.001u 1 205.0015u 1
+ 206u 0 206.0005u 1 206.001u 1 206.0015u 1 207u 0 207.0005u 1 207.001u 1 207.0015u 1 208u 0 208.0005u 1 208.001u 1 208.0015u 1 209u 0 209.0005u 1 209.001u 1 209.0015u 1
+ 210u 0 210.0005u 1 210.001u 1 210.0015u 1 211u 0 211.0005u 1 211.001u 1 211.0015u 1 212u 0 212.0005u 1 212.001u 1 212.0015u 1 213u 0 213.0005u 1 213.001u 1 213.0015u 1
+ 214u 0 214.0005u 1 214.001u 1 214.0015u 1 215u 0 215.0005u 1 215.001u 1 215.0015u 1 216u 0 216.0005u 1 216.001u 1 216.0015u 1 217u 0 217.0005u 1 217.001u 1 217.0015u 1
+ 218u 0 218.0005u 1 218.001u 1 218.0015u 1 219u 0 219.0005u 1 219.001u 1 219.0015u 1 220u 0 220.0005u 1 220.001u 1 220.0015u 1 221u 0 221.0005u 1 221.001u 1 221.0015u 1
+ 222u 0 222.0005u 1 222.001u 1 222.0015u 1 223u 0 223.0005u 1 223.001u 1 223.0015u 1 224u 0 224.0005u 1 224.001u 1 224.0015u 1 225u 0 225.0005u 1 225.001u 1 225.0015u 1
+ 226u 0 226.0005u 1 226.001u 1 226.0015u 1 227u 0 227.0005u 1 227.001u 1 227.0015u 1 228u 0 228.0005u 1 228.001u 1 228.0015u 1 229u 0 229.0005u 1 229.001u 1 229.0015u 1
+ 230u 0 230.0005u 1 230.001u 1 230.0015u 1 231u 0 231.0005u 1 231.001u 1 231.0015u 1 232u 0 232.0005u 1 232.001u 1 232.0015u 1 233u 0 233.0005u 1 233.001u 1 233.0015u 1
+ 234u 0 234.0005u 1 234.001u 1 234.0015u 1 235u 0 235.0005u 1 235.001u 1 235.0015u 1 236u 0 236.0005u 1 236.001u 1 236.0015u 1 237u 0 237.0005u 1 237.001u 1 237.0015u 1
+ 238u 0 238.0005u 1 238.001u 1 238.0015u 1 239u 0 239.0005u 1 239.001u 1 239.0015u 1 240u 0 240.0005u 1 240.001u 1 240.0015u 1 241u 0 241.0005u 1 241.001u 1 241.0015u 1
+ 242u 0 242.0005u 1 242.001u 1 242.0015u 1 243u 0 243.0005u 1 243.001u 1 243.0015u 1 244u 0 244.0005u 1 244.001u 1 244.0015u 1 245u 0 245.0005u 1 245.001u 1 245.0015u 1
+ 246u 0 246.0005u 1 246.001u 1 246.0015u 1 247u 0 247.0005u 1 247.001u 1 247.0015u 1 248u 0 248.0005u 1 248.001u 1 248.0015u 1 249u 0 249.0005u 1 249.001u 1 249.0015u 1
+ 250u 0 250.0005u 1 250.001u 1 250.0015u 1 251u 0 251.0005u 1 251.001u 1 251.0015u 1 252u 0 252.0005u 1 252.001u 1 252.0015u 1 253u 0 253.0005u 1 253.001u 1 253.0015u 1
+ 254u 0 254.0005u 1 254.001u 1 254.0015u 1 255u 0 255.0005u 1 255.001u 1 255.0015u 1 256u 0 256.0005u 1 256.001u 1 256.0015u 1)
redges edges 0 1meg

rd0 d0_drive d0 100
rd1 d1_drive d1 100
rd2 d2_drive d2 100
rd3 d3_drive d3 100
rd4 d4_drive d4 100
rd5 d5_drive d5 100
rd6 d6_drive d6 100
rd7 d7_drive d7 100

xdut d0 d1 d2 d3 d4 d5 d6 d7 clk ten tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11
+ iref outp outn tpad avdd dvdd 0 tolvex_top_mc
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* steps follow the edges and Newton convergence, not truncation error
* After each edge the steps grow twofold up to half a plateau.
.option trtol=1e6
.tran {plateau} {257 * plateau} 0 {plateau / 2}

.control
save outp outn d0 d1 d2 d3 d4 d5 d6 d7 dvdd
run

* plateau ends, from the end of the first code's plateau on
let vdiff = v(outn) - v(outp)
let bits = v(d0) + 2 * v(d1) + 4 * v(d2) + 8 * v(d3) + 16 * v(d4) + 32 * v(d5) + 64 * v(d6) + 128 * v(d7)
let code_read = bits / v(dvdd)
linearize vdiff code_read
set sweep = $curplot
setplot new
let code = {$sweep}.code_read[2, 257]
let vdiff = {$sweep}.vdiff[2, 257]

set wr_vecnames
set wr_singlescale
set numdgt=15
wrdata linearity.dat vdiff
rusage all
.endc
.end
