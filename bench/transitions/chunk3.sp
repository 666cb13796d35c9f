* feltap settling over every ordered code pair, chunk 3 of 8, trim word 16
* typed out by bench/sequences.py
.include ip/feltap.sp
.include bench/fixture.sp

* macro and slicer load
xdut vdd 0 vrefh vrefl ibias d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap
cload out 0 {cload}

* codes 1512 to 2016 of the Eulerian circuit, 250 ns a code
vd5 d5_drive 0 pwl(0u 0 1.75u 0 1.7505u {vdd} 2u {vdd} 2.0005u 0 2.25u 0 2.2505u {vdd} 2.5u {vdd}
+ 2.5005u 0 2.75u 0 2.7505u {vdd} 3u {vdd} 3.0005u 0 3.25u 0 3.2505u {vdd} 3.5u {vdd}
+ 3.5005u 0 3.75u 0 3.7505u {vdd} 4u {vdd} 4.0005u 0 4.25u 0 4.2505u {vdd} 4.5u {vdd}
+ 4.5005u 0 4.75u 0 4.7505u {vdd} 5u {vdd} 5.0005u 0 5.25u 0 5.2505u {vdd} 5.5u {vdd}
+ 5.5005u 0 5.75u 0 5.7505u {vdd} 6u {vdd} 6.0005u 0 6.25u 0 6.2505u {vdd} 6.5u {vdd}
+ 6.5005u 0 6.75u 0 6.7505u {vdd} 7u {vdd} 7.0005u 0 7.25u 0 7.2505u {vdd} 7.5u {vdd}
+ 7.5005u 0 7.75u 0 7.7505u {vdd} 8u {vdd} 8.0005u 0 8.25u 0 8.2505u {vdd} 8.5u {vdd}
+ 8.5005u 0 8.75u 0 8.7505u {vdd} 9u {vdd} 9.0005u 0 9.25u 0 9.2505u {vdd} 9.5u {vdd}
+ 9.5005u 0 9.75u 0 9.7505u {vdd} 10u {vdd} 10.0005u 0 10.25u 0 10.2505u {vdd} 10.5u {vdd}
+ 10.5005u 0 10.75u 0 10.7505u {vdd} 11u {vdd} 11.0005u 0 11.25u 0 11.2505u {vdd} 11.5u {vdd}
+ 11.5005u 0 11.75u 0 11.7505u {vdd} 12u {vdd} 12.0005u 0 12.25u 0 12.2505u {vdd} 12.5u {vdd}
+ 12.5005u 0 12.75u 0 12.7505u {vdd} 13u {vdd} 13.0005u 0 13.25u 0 13.2505u {vdd} 13.5u {vdd}
+ 13.5005u 0 13.75u 0 13.7505u {vdd} 14u {vdd} 14.0005u 0 14.25u 0 14.2505u {vdd} 14.5u {vdd}
+ 14.5005u 0 14.75u 0 14.7505u {vdd} 15u {vdd} 15.0005u 0 15.25u 0 15.2505u {vdd} 15.5u {vdd}
+ 15.5005u 0 15.75u 0 15.7505u {vdd} 16u {vdd} 16.0005u 0 16.25u 0 16.2505u {vdd} 16.5u {vdd}
+ 16.5005u 0 16.75u 0 16.7505u {vdd} 17u {vdd} 17.0005u 0 17.25u 0 17.2505u {vdd} 17.5u {vdd}
+ 17.5005u 0 26.25u 0 26.2505u {vdd} 26.5u {vdd} 26.5005u 0 26.75u 0 26.7505u {vdd} 27u {vdd}
+ 27.0005u 0 27.25u 0 27.2505u {vdd} 27.5u {vdd} 27.5005u 0 27.75u 0 27.7505u {vdd} 28u {vdd}
+ 28.0005u 0 28.25u 0 28.2505u {vdd} 28.5u {vdd} 28.5005u 0 28.75u 0 28.7505u {vdd} 29u {vdd}
+ 29.0005u 0 29.25u 0 29.2505u {vdd} 29.5u {vdd} 29.5005u 0 29.75u 0 29.7505u {vdd} 30u {vdd}
+ 30.0005u 0 30.25u 0 30.2505u {vdd} 30.5u {vdd} 30.5005u 0 30.75u 0 30.7505u {vdd} 31u {vdd}
+ 31.0005u 0 31.25u 0 31.2505u {vdd} 31.5u {vdd} 31.5005u 0 31.75u 0 31.7505u {vdd} 32u {vdd}
+ 32.0005u 0 32.25u 0 32.2505u {vdd} 32.5u {vdd} 32.5005u 0 32.75u 0 32.7505u {vdd} 33u {vdd}
+ 33.0005u 0 33.25u 0 33.2505u {vdd} 33.5u {vdd} 33.5005u 0 33.75u 0 33.7505u {vdd} 34u {vdd}
+ 34.0005u 0 34.25u 0 34.2505u {vdd} 34.5u {vdd} 34.5005u 0 34.75u 0 34.7505u {vdd} 35u {vdd}
+ 35.0005u 0 35.25u 0 35.2505u {vdd} 35.5u {vdd} 35.5005u 0 35.75u 0 35.7505u {vdd} 36u {vdd}
+ 36.0005u 0 36.25u 0 36.2505u {vdd} 36.5u {vdd} 36.5005u 0 36.75u 0 36.7505u {vdd} 37u {vdd}
+ 37.0005u 0 37.25u 0 37.2505u {vdd} 37.5u {vdd} 37.5005u 0 37.75u 0 37.7505u {vdd} 38u {vdd}
+ 38.0005u 0 38.25u 0 38.2505u {vdd} 38.5u {vdd} 38.5005u 0 38.75u 0 38.7505u {vdd} 39u {vdd}
+ 39.0005u 0 39.25u 0 39.2505u {vdd} 39.5u {vdd} 39.5005u 0 39.75u 0 39.7505u {vdd} 40u {vdd}
+ 40.0005u 0 40.25u 0 40.2505u {vdd} 40.5u {vdd} 40.5005u 0 40.75u 0 40.7505u {vdd} 41u {vdd}
+ 41.0005u 0 41.25u 0 41.2505u {vdd} 41.5u {vdd} 41.5005u 0 41.75u 0 41.7505u {vdd} 42u {vdd}
+ 42.0005u 0 50.25u 0 50.2505u {vdd} 50.5u {vdd} 50.5005u 0 50.75u 0 50.7505u {vdd} 51u {vdd}
+ 51.0005u 0 51.25u 0 51.2505u {vdd} 51.5u {vdd} 51.5005u 0 51.75u 0 51.7505u {vdd} 52u {vdd}
+ 52.0005u 0 52.25u 0 52.2505u {vdd} 52.5u {vdd} 52.5005u 0 52.75u 0 52.7505u {vdd} 53u {vdd}
+ 53.0005u 0 53.25u 0 53.2505u {vdd} 53.5u {vdd} 53.5005u 0 53.75u 0 53.7505u {vdd} 54u {vdd}
+ 54.0005u 0 54.25u 0 54.2505u {vdd} 54.5u {vdd} 54.5005u 0 54.75u 0 54.7505u {vdd} 55u {vdd}
+ 55.0005u 0 55.25u 0 55.2505u {vdd} 55.5u {vdd} 55.5005u 0 55.75u 0 55.7505u {vdd} 56u {vdd}
+ 56.0005u 0 56.25u 0 56.2505u {vdd} 56.5u {vdd} 56.5005u 0 56.75u 0 56.7505u {vdd} 57u {vdd}
+ 57.0005u 0 57.25u 0 57.2505u {vdd} 57.5u {vdd} 57.5005u 0 57.75u 0 57.7505u {vdd} 58u {vdd}
+ 58.0005u 0 58.25u 0 58.2505u {vdd} 58.5u {vdd} 58.5005u 0 58.75u 0 58.7505u {vdd} 59u {vdd}
+ 59.0005u 0 59.25u 0 59.2505u {vdd} 59.5u {vdd} 59.5005u 0 59.75u 0 59.7505u {vdd} 60u {vdd}
+ 60.0005u 0 60.25u 0 60.2505u {vdd} 60.5u {vdd} 60.5005u 0 60.75u 0 60.7505u {vdd} 61u {vdd}
+ 61.0005u 0 61.25u 0 61.2505u {vdd} 61.5u {vdd} 61.5005u 0 61.75u 0 61.7505u {vdd} 62u {vdd}
+ 62.0005u 0 62.25u 0 62.2505u {vdd} 62.5u {vdd} 62.5005u 0 62.75u 0 62.7505u {vdd} 63u {vdd}
+ 63.0005u 0 63.25u 0 63.2505u {vdd} 63.5u {vdd} 63.5005u 0 63.75u 0 63.7505u {vdd} 64u {vdd}
+ 64.0005u 0 64.25u 0 64.2505u {vdd} 64.5u {vdd} 64.5005u 0 64.75u 0 64.7505u {vdd} 65u {vdd}
+ 65.0005u 0 65.25u 0 65.2505u {vdd} 65.5u {vdd} 65.5005u 0 65.75u 0 65.7505u {vdd} 66u {vdd}
+ 66.0005u 0 73.75u 0 73.7505u {vdd} 74u {vdd} 74.0005u 0 74.25u 0 74.2505u {vdd} 74.5u {vdd}
+ 74.5005u 0 74.75u 0 74.7505u {vdd} 75u {vdd} 75.0005u 0 75.25u 0 75.2505u {vdd} 75.5u {vdd}
+ 75.5005u 0 75.75u 0 75.7505u {vdd} 76u {vdd} 76.0005u 0 76.25u 0 76.2505u {vdd} 76.5u {vdd}
+ 76.5005u 0 76.75u 0 76.7505u {vdd} 77u {vdd} 77.0005u 0 77.25u 0 77.2505u {vdd} 77.5u {vdd}
+ 77.5005u 0 77.75u 0 77.7505u {vdd} 78u {vdd} 78.0005u 0 78.25u 0 78.2505u {vdd} 78.5u {vdd}
+ 78.5005u 0 78.75u 0 78.7505u {vdd} 79u {vdd} 79.0005u 0 79.25u 0 79.2505u {vdd} 79.5u {vdd}
+ 79.5005u 0 79.75u 0 79.7505u {vdd} 80u {vdd} 80.0005u 0 80.25u 0 80.2505u {vdd} 80.5u {vdd}
+ 80.5005u 0 80.75u 0 80.7505u {vdd} 81u {vdd} 81.0005u 0 81.25u 0 81.2505u {vdd} 81.5u {vdd}
+ 81.5005u 0 81.75u 0 81.7505u {vdd} 82u {vdd} 82.0005u 0 82.25u 0 82.2505u {vdd} 82.5u {vdd}
+ 82.5005u 0 82.75u 0 82.7505u {vdd} 83u {vdd} 83.0005u 0 83.25u 0 83.2505u {vdd} 83.5u {vdd}
+ 83.5005u 0 83.75u 0 83.7505u {vdd} 84u {vdd} 84.0005u 0 84.25u 0 84.2505u {vdd} 84.5u {vdd}
+ 84.5005u 0 84.75u 0 84.7505u {vdd} 85u {vdd} 85.0005u 0 85.25u 0 85.2505u {vdd} 85.5u {vdd}
+ 85.5005u 0 85.75u 0 85.7505u {vdd} 86u {vdd} 86.0005u 0 86.25u 0 86.2505u {vdd} 86.5u {vdd}
+ 86.5005u 0 86.75u 0 86.7505u {vdd} 87u {vdd} 87.0005u 0 87.25u 0 87.2505u {vdd} 87.5u {vdd}
+ 87.5005u 0 87.75u 0 87.7505u {vdd} 88u {vdd} 88.0005u 0 88.25u 0 88.2505u {vdd} 88.5u {vdd}
+ 88.5005u 0 88.75u 0 88.7505u {vdd} 89u {vdd} 89.0005u 0 89.25u 0 89.2505u {vdd} 89.5u {vdd}
+ 89.5005u 0 96.75u 0 96.7505u {vdd} 97u {vdd} 97.0005u 0 97.25u 0 97.2505u {vdd} 97.5u {vdd}
+ 97.5005u 0 97.75u 0 97.7505u {vdd} 98u {vdd} 98.0005u 0 98.25u 0 98.2505u {vdd} 98.5u {vdd}
+ 98.5005u 0 98.75u 0 98.7505u {vdd} 99u {vdd} 99.0005u 0 99.25u 0 99.2505u {vdd} 99.5u {vdd}
+ 99.5005u 0 99.75u 0 99.7505u {vdd} 100u {vdd} 100.0005u 0 100.25u 0 100.2505u {vdd} 100.5u {vdd}
+ 100.5005u 0 100.75u 0 100.7505u {vdd} 101u {vdd} 101.0005u 0 101.25u 0 101.2505u {vdd} 101.5u {vdd}
+ 101.5005u 0 101.75u 0 101.7505u {vdd} 102u {vdd} 102.0005u 0 102.25u 0 102.2505u {vdd} 102.5u {vdd}
+ 102.5005u 0 102.75u 0 102.7505u {vdd} 103u {vdd} 103.0005u 0 103.25u 0 103.2505u {vdd} 103.5u {vdd}
+ 103.5005u 0 103.75u 0 103.7505u {vdd} 104u {vdd} 104.0005u 0 104.25u 0 104.2505u {vdd} 104.5u {vdd}
+ 104.5005u 0 104.75u 0 104.7505u {vdd} 105u {vdd} 105.0005u 0 105.25u 0 105.2505u {vdd} 105.5u {vdd}
+ 105.5005u 0 105.75u 0 105.7505u {vdd} 106u {vdd} 106.0005u 0 106.25u 0 106.2505u {vdd} 106.5u {vdd}
+ 106.5005u 0 106.75u 0 106.7505u {vdd} 107u {vdd} 107.0005u 0 107.25u 0 107.2505u {vdd} 107.5u {vdd}
+ 107.5005u 0 107.75u 0 107.7505u {vdd} 108u {vdd} 108.0005u 0 108.25u 0 108.2505u {vdd} 108.5u {vdd}
+ 108.5005u 0 108.75u 0 108.7505u {vdd} 109u {vdd} 109.0005u 0 109.25u 0 109.2505u {vdd} 109.5u {vdd}
+ 109.5005u 0 109.75u 0 109.7505u {vdd} 110u {vdd} 110.0005u 0 110.25u 0 110.2505u {vdd} 110.5u {vdd}
+ 110.5005u 0 110.75u 0 110.7505u {vdd} 111u {vdd} 111.0005u 0 111.25u 0 111.2505u {vdd} 111.5u {vdd}
+ 111.5005u 0 111.75u 0 111.7505u {vdd} 112u {vdd} 112.0005u 0 112.25u 0 112.2505u {vdd} 112.5u {vdd}
+ 112.5005u 0 119.25u 0 119.2505u {vdd} 119.5u {vdd} 119.5005u 0 119.75u 0 119.7505u {vdd} 120u {vdd}
+ 120.0005u 0 120.25u 0 120.2505u {vdd} 120.5u {vdd} 120.5005u 0 120.75u 0 120.7505u {vdd} 121u {vdd}
+ 121.0005u 0 121.25u 0 121.2505u {vdd} 121.5u {vdd} 121.5005u 0 121.75u 0 121.7505u {vdd} 122u {vdd}
+ 122.0005u 0 122.25u 0 122.2505u {vdd} 122.5u {vdd} 122.5005u 0 122.75u 0 122.7505u {vdd} 123u {vdd}
+ 123.0005u 0 123.25u 0 123.2505u {vdd} 123.5u {vdd} 123.5005u 0 123.75u 0 123.7505u {vdd} 124u {vdd}
+ 124.0005u 0 124.25u 0 124.2505u {vdd} 124.5u {vdd} 124.5005u 0 124.75u 0 124.7505u {vdd} 125u {vdd}
+ 125.0005u 0 125.25u 0 125.2505u {vdd} 125.5u {vdd} 125.5005u 0 125.75u 0 125.7505u {vdd} 126u {vdd}
+ 126.0005u 0)
vd4 d4_drive 0 pwl(0u 0 0.25u 0 0.2505u {vdd} 0.5u {vdd} 0.5005u 0 0.75u 0 0.7505u {vdd} 1u {vdd}
+ 1.0005u 0 1.25u 0 1.2505u {vdd} 1.5u {vdd} 1.5005u 0 9.75u 0 9.7505u {vdd} 10u {vdd}
+ 10.0005u 0 10.25u 0 10.2505u {vdd} 10.5u {vdd} 10.5005u 0 10.75u 0 10.7505u {vdd} 11u {vdd}
+ 11.0005u 0 11.25u 0 11.2505u {vdd} 11.5u {vdd} 11.5005u 0 11.75u 0 11.7505u {vdd} 12u {vdd}
+ 12.0005u 0 12.25u 0 12.2505u {vdd} 12.5u {vdd} 12.5005u 0 12.75u 0 12.7505u {vdd} 13u {vdd}
+ 13.0005u 0 13.25u 0 13.2505u {vdd} 13.5u {vdd} 13.5005u 0 13.75u 0 13.7505u {vdd} 14u {vdd}
+ 14.0005u 0 14.25u 0 14.2505u {vdd} 14.5u {vdd} 14.5005u 0 14.75u 0 14.7505u {vdd} 15u {vdd}
+ 15.0005u 0 15.25u 0 15.2505u {vdd} 15.5u {vdd} 15.5005u 0 15.75u 0 15.7505u {vdd} 16u {vdd}
+ 16.0005u 0 16.25u 0 16.2505u {vdd} 16.5u {vdd} 16.5005u 0 16.75u 0 16.7505u {vdd} 17u {vdd}
+ 17.0005u 0 17.25u 0 17.2505u {vdd} 17.5u {vdd} 17.5005u 0 18.25u 0 18.2505u {vdd} 18.5u {vdd}
+ 18.5005u 0 18.75u 0 18.7505u {vdd} 19u {vdd} 19.0005u 0 19.25u 0 19.2505u {vdd} 19.5u {vdd}
+ 19.5005u 0 19.75u 0 19.7505u {vdd} 20u {vdd} 20.0005u 0 20.25u 0 20.2505u {vdd} 20.5u {vdd}
+ 20.5005u 0 20.75u 0 20.7505u {vdd} 21u {vdd} 21.0005u 0 21.25u 0 21.2505u {vdd} 21.5u {vdd}
+ 21.5005u 0 21.75u 0 21.7505u {vdd} 22u {vdd} 22.0005u 0 22.25u 0 22.2505u {vdd} 22.5u {vdd}
+ 22.5005u 0 22.75u 0 22.7505u {vdd} 23u {vdd} 23.0005u 0 23.25u 0 23.2505u {vdd} 23.5u {vdd}
+ 23.5005u 0 23.75u 0 23.7505u {vdd} 24u {vdd} 24.0005u 0 24.25u 0 24.2505u {vdd} 24.5u {vdd}
+ 24.5005u 0 24.75u 0 24.7505u {vdd} 25u {vdd} 25.0005u 0 25.25u 0 25.2505u {vdd} 25.5u {vdd}
+ 25.5005u 0 25.75u 0 25.7505u {vdd} 26u {vdd} 26.0005u 0 34.25u 0 34.2505u {vdd} 34.5u {vdd}
+ 34.5005u 0 34.75u 0 34.7505u {vdd} 35u {vdd} 35.0005u 0 35.25u 0 35.2505u {vdd} 35.5u {vdd}
+ 35.5005u 0 35.75u 0 35.7505u {vdd} 36u {vdd} 36.0005u 0 36.25u 0 36.2505u {vdd} 36.5u {vdd}
+ 36.5005u 0 36.75u 0 36.7505u {vdd} 37u {vdd} 37.0005u 0 37.25u 0 37.2505u {vdd} 37.5u {vdd}
+ 37.5005u 0 37.75u 0 37.7505u {vdd} 38u {vdd} 38.0005u 0 38.25u 0 38.2505u {vdd} 38.5u {vdd}
+ 38.5005u 0 38.75u 0 38.7505u {vdd} 39u {vdd} 39.0005u 0 39.25u 0 39.2505u {vdd} 39.5u {vdd}
+ 39.5005u 0 39.75u 0 39.7505u {vdd} 40u {vdd} 40.0005u 0 40.25u 0 40.2505u {vdd} 40.5u {vdd}
+ 40.5005u 0 40.75u 0 40.7505u {vdd} 41u {vdd} 41.0005u 0 41.25u 0 41.2505u {vdd} 41.5u {vdd}
+ 41.5005u 0 41.75u 0 41.7505u {vdd} 42u {vdd} 42.0005u 0 42.25u 0 42.2505u {vdd} 42.5u {vdd}
+ 42.5005u 0 42.75u 0 42.7505u {vdd} 43u {vdd} 43.0005u 0 43.25u 0 43.2505u {vdd} 43.5u {vdd}
+ 43.5005u 0 43.75u 0 43.7505u {vdd} 44u {vdd} 44.0005u 0 44.25u 0 44.2505u {vdd} 44.5u {vdd}
+ 44.5005u 0 44.75u 0 44.7505u {vdd} 45u {vdd} 45.0005u 0 45.25u 0 45.2505u {vdd} 45.5u {vdd}
+ 45.5005u 0 45.75u 0 45.7505u {vdd} 46u {vdd} 46.0005u 0 46.25u 0 46.2505u {vdd} 46.5u {vdd}
+ 46.5005u 0 46.75u 0 46.7505u {vdd} 47u {vdd} 47.0005u 0 47.25u 0 47.2505u {vdd} 47.5u {vdd}
+ 47.5005u 0 47.75u 0 47.7505u {vdd} 48u {vdd} 48.0005u 0 48.25u 0 48.2505u {vdd} 48.5u {vdd}
+ 48.5005u 0 48.75u 0 48.7505u {vdd} 49u {vdd} 49.0005u 0 49.25u 0 49.2505u {vdd} 49.5u {vdd}
+ 49.5005u 0 49.75u 0 49.7505u {vdd} 50u {vdd} 50.0005u 0 58.25u 0 58.2505u {vdd} 58.5u {vdd}
+ 58.5005u 0 58.75u 0 58.7505u {vdd} 59u {vdd} 59.0005u 0 59.25u 0 59.2505u {vdd} 59.5u {vdd}
+ 59.5005u 0 59.75u 0 59.7505u {vdd} 60u {vdd} 60.0005u 0 60.25u 0 60.2505u {vdd} 60.5u {vdd}
+ 60.5005u 0 60.75u 0 60.7505u {vdd} 61u {vdd} 61.0005u 0 61.25u 0 61.2505u {vdd} 61.5u {vdd}
+ 61.5005u 0 61.75u 0 61.7505u {vdd} 62u {vdd} 62.0005u 0 62.25u 0 62.2505u {vdd} 62.5u {vdd}
+ 62.5005u 0 62.75u 0 62.7505u {vdd} 63u {vdd} 63.0005u 0 63.25u 0 63.2505u {vdd} 63.5u {vdd}
+ 63.5005u 0 63.75u 0 63.7505u {vdd} 64u {vdd} 64.0005u 0 64.25u 0 64.2505u {vdd} 64.5u {vdd}
+ 64.5005u 0 64.75u 0 64.7505u {vdd} 65u {vdd} 65.0005u 0 65.25u 0 65.2505u {vdd} 65.5u {vdd}
+ 65.5005u 0 65.75u 0 65.7505u {vdd} 73.75u {vdd} 73.7505u 0 74u 0 74.0005u {vdd} 74.25u {vdd}
+ 74.2505u 0 74.5u 0 74.5005u {vdd} 74.75u {vdd} 74.7505u 0 75u 0 75.0005u {vdd} 75.25u {vdd}
+ 75.2505u 0 75.5u 0 75.5005u {vdd} 75.75u {vdd} 75.7505u 0 76u 0 76.0005u {vdd} 76.25u {vdd}
+ 76.2505u 0 76.5u 0 76.5005u {vdd} 76.75u {vdd} 76.7505u 0 77u 0 77.0005u {vdd} 77.25u {vdd}
+ 77.2505u 0 77.5u 0 77.5005u {vdd} 77.75u {vdd} 77.7505u 0 78u 0 78.0005u {vdd} 78.25u {vdd}
+ 78.2505u 0 78.5u 0 78.5005u {vdd} 78.75u {vdd} 78.7505u 0 79u 0 79.0005u {vdd} 79.25u {vdd}
+ 79.2505u 0 79.5u 0 79.5005u {vdd} 79.75u {vdd} 79.7505u 0 80u 0 80.0005u {vdd} 80.25u {vdd}
+ 80.2505u 0 80.5u 0 80.5005u {vdd} 80.75u {vdd} 80.7505u 0 81u 0 81.0005u {vdd} 81.25u {vdd}
+ 81.2505u 0 81.5u 0 81.5005u {vdd} 96.75u {vdd} 96.7505u 0 97u 0 97.0005u {vdd} 97.25u {vdd}
+ 97.2505u 0 97.5u 0 97.5005u {vdd} 97.75u {vdd} 97.7505u 0 98u 0 98.0005u {vdd} 98.25u {vdd}
+ 98.2505u 0 98.5u 0 98.5005u {vdd} 98.75u {vdd} 98.7505u 0 99u 0 99.0005u {vdd} 99.25u {vdd}
+ 99.2505u 0 99.5u 0 99.5005u {vdd} 99.75u {vdd} 99.7505u 0 100u 0 100.0005u {vdd} 100.25u {vdd}
+ 100.2505u 0 100.5u 0 100.5005u {vdd} 100.75u {vdd} 100.7505u 0 101u 0 101.0005u {vdd} 101.25u {vdd}
+ 101.2505u 0 101.5u 0 101.5005u {vdd} 101.75u {vdd} 101.7505u 0 102u 0 102.0005u {vdd} 102.25u {vdd}
+ 102.2505u 0 102.5u 0 102.5005u {vdd} 102.75u {vdd} 102.7505u 0 103u 0 103.0005u {vdd} 103.25u {vdd}
+ 103.2505u 0 103.5u 0 103.5005u {vdd} 103.75u {vdd} 103.7505u 0 104u 0 104.0005u {vdd} 104.25u {vdd}
+ 104.2505u 0 104.5u 0 104.5005u {vdd} 119.25u {vdd} 119.2505u 0 119.5u 0 119.5005u {vdd} 119.75u {vdd}
+ 119.7505u 0 120u 0 120.0005u {vdd} 120.25u {vdd} 120.2505u 0 120.5u 0 120.5005u {vdd} 120.75u {vdd}
+ 120.7505u 0 121u 0 121.0005u {vdd} 121.25u {vdd} 121.2505u 0 121.5u 0 121.5005u {vdd} 121.75u {vdd}
+ 121.7505u 0 122u 0 122.0005u {vdd} 122.25u {vdd} 122.2505u 0 122.5u 0 122.5005u {vdd} 122.75u {vdd}
+ 122.7505u 0 123u 0 123.0005u {vdd} 123.25u {vdd} 123.2505u 0 123.5u 0 123.5005u {vdd} 123.75u {vdd}
+ 123.7505u 0 124u 0 124.0005u {vdd} 124.25u {vdd} 124.2505u 0 124.5u 0 124.5005u {vdd} 124.75u {vdd}
+ 124.7505u 0 125u 0 125.0005u {vdd} 125.25u {vdd} 125.2505u 0 125.5u 0 125.5005u {vdd} 125.75u {vdd}
+ 125.7505u 0 126u 0 126.0005u {vdd})
vd3 d3_drive 0 pwl(0u {vdd} 1.75u {vdd} 1.7505u 0 2u 0 2.0005u {vdd} 2.25u {vdd} 2.2505u 0 2.5u 0
+ 2.5005u {vdd} 2.75u {vdd} 2.7505u 0 3u 0 3.0005u {vdd} 3.25u {vdd} 3.2505u 0 3.5u 0
+ 3.5005u {vdd} 3.75u {vdd} 3.7505u 0 4u 0 4.0005u {vdd} 4.25u {vdd} 4.2505u 0 4.5u 0
+ 4.5005u {vdd} 4.75u {vdd} 4.7505u 0 5u 0 5.0005u {vdd} 5.25u {vdd} 5.2505u 0 5.5u 0
+ 5.5005u {vdd} 9.75u {vdd} 9.7505u 0 10u 0 10.0005u {vdd} 10.25u {vdd} 10.2505u 0 10.5u 0
+ 10.5005u {vdd} 10.75u {vdd} 10.7505u 0 11u 0 11.0005u {vdd} 11.25u {vdd} 11.2505u 0 11.5u 0
+ 11.5005u {vdd} 11.75u {vdd} 11.7505u 0 12u 0 12.0005u {vdd} 12.25u {vdd} 12.2505u 0 12.5u 0
+ 12.5005u {vdd} 12.75u {vdd} 12.7505u 0 13u 0 13.0005u {vdd} 13.25u {vdd} 13.2505u 0 13.5u 0
+ 13.5005u {vdd} 18.25u {vdd} 18.2505u 0 18.5u 0 18.5005u {vdd} 18.75u {vdd} 18.7505u 0 19u 0
+ 19.0005u {vdd} 19.25u {vdd} 19.2505u 0 19.5u 0 19.5005u {vdd} 19.75u {vdd} 19.7505u 0 20u 0
+ 20.0005u {vdd} 20.25u {vdd} 20.2505u 0 20.5u 0 20.5005u {vdd} 20.75u {vdd} 20.7505u 0 21u 0
+ 21.0005u {vdd} 21.25u {vdd} 21.2505u 0 21.5u 0 21.5005u {vdd} 21.75u {vdd} 21.7505u 0 22u 0
+ 22.0005u {vdd} 26.25u {vdd} 26.2505u 0 26.5u 0 26.5005u {vdd} 26.75u {vdd} 26.7505u 0 27u 0
+ 27.0005u {vdd} 27.25u {vdd} 27.2505u 0 27.5u 0 27.5005u {vdd} 27.75u {vdd} 27.7505u 0 28u 0
+ 28.0005u {vdd} 28.25u {vdd} 28.2505u 0 28.5u 0 28.5005u {vdd} 28.75u {vdd} 28.7505u 0 29u 0
+ 29.0005u {vdd} 29.25u {vdd} 29.2505u 0 29.5u 0 29.5005u {vdd} 29.75u {vdd} 29.7505u 0 30u 0
+ 30.0005u {vdd} 34.25u {vdd} 34.2505u 0 34.5u 0 34.5005u {vdd} 34.75u {vdd} 34.7505u 0 35u 0
+ 35.0005u {vdd} 35.25u {vdd} 35.2505u 0 35.5u 0 35.5005u {vdd} 35.75u {vdd} 35.7505u 0 36u 0
+ 36.0005u {vdd} 36.25u {vdd} 36.2505u 0 36.5u 0 36.5005u {vdd} 36.75u {vdd} 36.7505u 0 37u 0
+ 37.0005u {vdd} 37.25u {vdd} 37.2505u 0 37.5u 0 37.5005u {vdd} 37.75u {vdd} 37.7505u 0 38u 0
+ 38.0005u {vdd} 42.25u {vdd} 42.2505u 0 42.5u 0 42.5005u {vdd} 42.75u {vdd} 42.7505u 0 43u 0
+ 43.0005u {vdd} 43.25u {vdd} 43.2505u 0 43.5u 0 43.5005u {vdd} 43.75u {vdd} 43.7505u 0 44u 0
+ 44.0005u {vdd} 44.25u {vdd} 44.2505u 0 44.5u 0 44.5005u {vdd} 44.75u {vdd} 44.7505u 0 45u 0
+ 45.0005u {vdd} 45.25u {vdd} 45.2505u 0 45.5u 0 45.5005u {vdd} 45.75u {vdd} 45.7505u 0 46u 0
+ 46.0005u {vdd} 50.25u {vdd} 50.2505u 0 50.5u 0 50.5005u {vdd} 50.75u {vdd} 50.7505u 0 51u 0
+ 51.0005u {vdd} 51.25u {vdd} 51.2505u 0 51.5u 0 51.5005u {vdd} 51.75u {vdd} 51.7505u 0 52u 0
+ 52.0005u {vdd} 52.25u {vdd} 52.2505u 0 52.5u 0 52.5005u {vdd} 52.75u {vdd} 52.7505u 0 53u 0
+ 53.0005u {vdd} 53.25u {vdd} 53.2505u 0 53.5u 0 53.5005u {vdd} 53.75u {vdd} 53.7505u 0 54u 0
+ 54.0005u {vdd} 58.25u {vdd} 58.2505u 0 58.5u 0 58.5005u {vdd} 58.75u {vdd} 58.7505u 0 59u 0
+ 59.0005u {vdd} 59.25u {vdd} 59.2505u 0 59.5u 0 59.5005u {vdd} 59.75u {vdd} 59.7505u 0 60u 0
+ 60.0005u {vdd} 60.25u {vdd} 60.2505u 0 60.5u 0 60.5005u {vdd} 60.75u {vdd} 60.7505u 0 61u 0
+ 61.0005u {vdd} 61.25u {vdd} 61.2505u 0 61.5u 0 61.5005u {vdd} 61.75u {vdd} 61.7505u 0 62u 0
+ 62.0005u {vdd} 66u {vdd} 66.0005u 0 69.75u 0 69.7505u {vdd} 70u {vdd} 70.0005u 0 70.25u 0
+ 70.2505u {vdd} 70.5u {vdd} 70.5005u 0 70.75u 0 70.7505u {vdd} 71u {vdd} 71.0005u 0 71.25u 0
+ 71.2505u {vdd} 71.5u {vdd} 71.5005u 0 71.75u 0 71.7505u {vdd} 72u {vdd} 72.0005u 0 72.25u 0
+ 72.2505u {vdd} 72.5u {vdd} 72.5005u 0 72.75u 0 72.7505u {vdd} 73u {vdd} 73.0005u 0 73.25u 0
+ 73.2505u {vdd} 73.5u {vdd} 73.5005u 0 77.75u 0 77.7505u {vdd} 78u {vdd} 78.0005u 0 78.25u 0
+ 78.2505u {vdd} 78.5u {vdd} 78.5005u 0 78.75u 0 78.7505u {vdd} 79u {vdd} 79.0005u 0 79.25u 0
+ 79.2505u {vdd} 79.5u {vdd} 79.5005u 0 79.75u 0 79.7505u {vdd} 80u {vdd} 80.0005u 0 80.25u 0
+ 80.2505u {vdd} 80.5u {vdd} 80.5005u 0 80.75u 0 80.7505u {vdd} 81u {vdd} 81.0005u 0 81.25u 0
+ 81.2505u {vdd} 81.5u {vdd} 81.5005u 0 85.75u 0 85.7505u {vdd} 86u {vdd} 86.0005u 0 86.25u 0
+ 86.2505u {vdd} 86.5u {vdd} 86.5005u 0 86.75u 0 86.7505u {vdd} 87u {vdd} 87.0005u 0 87.25u 0
+ 87.2505u {vdd} 87.5u {vdd} 87.5005u 0 87.75u 0 87.7505u {vdd} 88u {vdd} 88.0005u 0 88.25u 0
+ 88.2505u {vdd} 88.5u {vdd} 88.5005u 0 88.75u 0 88.7505u {vdd} 89u {vdd} 89.0005u 0 89.25u 0
+ 89.2505u {vdd} 89.5u {vdd} 89.5005u 0 92.75u 0 92.7505u {vdd} 93u {vdd} 93.0005u 0 93.25u 0
+ 93.2505u {vdd} 93.5u {vdd} 93.5005u 0 93.75u 0 93.7505u {vdd} 94u {vdd} 94.0005u 0 94.25u 0
+ 94.2505u {vdd} 94.5u {vdd} 94.5005u 0 94.75u 0 94.7505u {vdd} 95u {vdd} 95.0005u 0 95.25u 0
+ 95.2505u {vdd} 95.5u {vdd} 95.5005u 0 95.75u 0 95.7505u {vdd} 96u {vdd} 96.0005u 0 96.25u 0
+ 96.2505u {vdd} 96.5u {vdd} 96.5005u 0 100.75u 0 100.7505u {vdd} 101u {vdd} 101.0005u 0 101.25u 0
+ 101.2505u {vdd} 101.5u {vdd} 101.5005u 0 101.75u 0 101.7505u {vdd} 102u {vdd} 102.0005u 0 102.25u 0
+ 102.2505u {vdd} 102.5u {vdd} 102.5005u 0 102.75u 0 102.7505u {vdd} 103u {vdd} 103.0005u 0 103.25u 0
+ 103.2505u {vdd} 103.5u {vdd} 103.5005u 0 103.75u 0 103.7505u {vdd} 104u {vdd} 104.0005u 0 104.25u 0
+ 104.2505u {vdd} 104.5u {vdd} 104.5005u 0 108.75u 0 108.7505u {vdd} 109u {vdd} 109.0005u 0 109.25u 0
+ 109.2505u {vdd} 109.5u {vdd} 109.5005u 0 109.75u 0 109.7505u {vdd} 110u {vdd} 110.0005u 0 110.25u 0
+ 110.2505u {vdd} 110.5u {vdd} 110.5005u 0 110.75u 0 110.7505u {vdd} 111u {vdd} 111.0005u 0 111.25u 0
+ 111.2505u {vdd} 111.5u {vdd} 111.5005u 0 111.75u 0 111.7505u {vdd} 112u {vdd} 112.0005u 0 112.25u 0
+ 112.2505u {vdd} 112.5u {vdd} 112.5005u 0 115.25u 0 115.2505u {vdd} 115.5u {vdd} 115.5005u 0 115.75u 0
+ 115.7505u {vdd} 116u {vdd} 116.0005u 0 116.25u 0 116.2505u {vdd} 116.5u {vdd} 116.5005u 0 116.75u 0
+ 116.7505u {vdd} 117u {vdd} 117.0005u 0 117.25u 0 117.2505u {vdd} 117.5u {vdd} 117.5005u 0 117.75u 0
+ 117.7505u {vdd} 118u {vdd} 118.0005u 0 118.25u 0 118.2505u {vdd} 118.5u {vdd} 118.5005u 0 118.75u 0
+ 118.7505u {vdd} 119u {vdd} 119.0005u 0 123.25u 0 123.2505u {vdd} 123.5u {vdd} 123.5005u 0 123.75u 0
+ 123.7505u {vdd} 124u {vdd} 124.0005u 0 124.25u 0 124.2505u {vdd} 124.5u {vdd} 124.5005u 0 124.75u 0
+ 124.7505u {vdd} 125u {vdd} 125.0005u 0 125.25u 0 125.2505u {vdd} 125.5u {vdd} 125.5005u 0 125.75u 0
+ 125.7505u {vdd} 126u {vdd} 126.0005u 0)
vd2 d2_drive 0 pwl(0u {vdd} 1.75u {vdd} 1.7505u 0 2u 0 2.0005u {vdd} 2.25u {vdd} 2.2505u 0 2.5u 0
+ 2.5005u {vdd} 2.75u {vdd} 2.7505u 0 3u 0 3.0005u {vdd} 3.25u {vdd} 3.2505u 0 3.5u 0
+ 3.5005u {vdd} 5.75u {vdd} 5.7505u 0 6u 0 6.0005u {vdd} 6.25u {vdd} 6.2505u 0 6.5u 0
+ 6.5005u {vdd} 6.75u {vdd} 6.7505u 0 7u 0 7.0005u {vdd} 7.25u {vdd} 7.2505u 0 7.5u 0
+ 7.5005u {vdd} 9.75u {vdd} 9.7505u 0 10u 0 10.0005u {vdd} 10.25u {vdd} 10.2505u 0 10.5u 0
+ 10.5005u {vdd} 10.75u {vdd} 10.7505u 0 11u 0 11.0005u {vdd} 11.25u {vdd} 11.2505u 0 11.5u 0
+ 11.5005u {vdd} 13.75u {vdd} 13.7505u 0 14u 0 14.0005u {vdd} 14.25u {vdd} 14.2505u 0 14.5u 0
+ 14.5005u {vdd} 14.75u {vdd} 14.7505u 0 15u 0 15.0005u {vdd} 15.25u {vdd} 15.2505u 0 15.5u 0
+ 15.5005u {vdd} 18.25u {vdd} 18.2505u 0 18.5u 0 18.5005u {vdd} 18.75u {vdd} 18.7505u 0 19u 0
+ 19.0005u {vdd} 19.25u {vdd} 19.2505u 0 19.5u 0 19.5005u {vdd} 19.75u {vdd} 19.7505u 0 20u 0
+ 20.0005u {vdd} 22.25u {vdd} 22.2505u 0 22.5u 0 22.5005u {vdd} 22.75u {vdd} 22.7505u 0 23u 0
+ 23.0005u {vdd} 23.25u {vdd} 23.2505u 0 23.5u 0 23.5005u {vdd} 23.75u {vdd} 23.7505u 0 24u 0
+ 24.0005u {vdd} 26.25u {vdd} 26.2505u 0 26.5u 0 26.5005u {vdd} 26.75u {vdd} 26.7505u 0 27u 0
+ 27.0005u {vdd} 27.25u {vdd} 27.2505u 0 27.5u 0 27.5005u {vdd} 27.75u {vdd} 27.7505u 0 28u 0
+ 28.0005u {vdd} 30.25u {vdd} 30.2505u 0 30.5u 0 30.5005u {vdd} 30.75u {vdd} 30.7505u 0 31u 0
+ 31.0005u {vdd} 31.25u {vdd} 31.2505u 0 31.5u 0 31.5005u {vdd} 31.75u {vdd} 31.7505u 0 32u 0
+ 32.0005u {vdd} 34.25u {vdd} 34.2505u 0 34.5u 0 34.5005u {vdd} 34.75u {vdd} 34.7505u 0 35u 0
+ 35.0005u {vdd} 35.25u {vdd} 35.2505u 0 35.5u 0 35.5005u {vdd} 35.75u {vdd} 35.7505u 0 36u 0
+ 36.0005u {vdd} 38.25u {vdd} 38.2505u 0 38.5u 0 38.5005u {vdd} 38.75u {vdd} 38.7505u 0 39u 0
+ 39.0005u {vdd} 39.25u {vdd} 39.2505u 0 39.5u 0 39.5005u {vdd} 39.75u {vdd} 39.7505u 0 40u 0
+ 40.0005u {vdd} 42.25u {vdd} 42.2505u 0 42.5u 0 42.5005u {vdd} 42.75u {vdd} 42.7505u 0 43u 0
+ 43.0005u {vdd} 43.25u {vdd} 43.2505u 0 43.5u 0 43.5005u {vdd} 43.75u {vdd} 43.7505u 0 44u 0
+ 44.0005u {vdd} 46.25u {vdd} 46.2505u 0 46.5u 0 46.5005u {vdd} 46.75u {vdd} 46.7505u 0 47u 0
+ 47.0005u {vdd} 47.25u {vdd} 47.2505u 0 47.5u 0 47.5005u {vdd} 47.75u {vdd} 47.7505u 0 48u 0
+ 48.0005u {vdd} 50.25u {vdd} 50.2505u 0 50.5u 0 50.5005u {vdd} 50.75u {vdd} 50.7505u 0 51u 0
+ 51.0005u {vdd} 51.25u {vdd} 51.2505u 0 51.5u 0 51.5005u {vdd} 51.75u {vdd} 51.7505u 0 52u 0
+ 52.0005u {vdd} 54.25u {vdd} 54.2505u 0 54.5u 0 54.5005u {vdd} 54.75u {vdd} 54.7505u 0 55u 0
+ 55.0005u {vdd} 55.25u {vdd} 55.2505u 0 55.5u 0 55.5005u {vdd} 55.75u {vdd} 55.7505u 0 56u 0
+ 56.0005u {vdd} 58.25u {vdd} 58.2505u 0 58.5u 0 58.5005u {vdd} 58.75u {vdd} 58.7505u 0 59u 0
+ 59.0005u {vdd} 59.25u {vdd} 59.2505u 0 59.5u 0 59.5005u {vdd} 59.75u {vdd} 59.7505u 0 60u 0
+ 60.0005u {vdd} 62.25u {vdd} 62.2505u 0 62.5u 0 62.5005u {vdd} 62.75u {vdd} 62.7505u 0 63u 0
+ 63.0005u {vdd} 63.25u {vdd} 63.2505u 0 63.5u 0 63.5005u {vdd} 63.75u {vdd} 63.7505u 0 64u 0
+ 64.0005u {vdd} 66u {vdd} 66.0005u 0 67.75u 0 67.7505u {vdd} 68u {vdd} 68.0005u 0 68.25u 0
+ 68.2505u {vdd} 68.5u {vdd} 68.5005u 0 68.75u 0 68.7505u {vdd} 69u {vdd} 69.0005u 0 69.25u 0
+ 69.2505u {vdd} 69.5u {vdd} 69.5005u 0 71.75u 0 71.7505u {vdd} 72u {vdd} 72.0005u 0 72.25u 0
+ 72.2505u {vdd} 72.5u {vdd} 72.5005u 0 72.75u 0 72.7505u {vdd} 73u {vdd} 73.0005u 0 73.25u 0
+ 73.2505u {vdd} 73.5u {vdd} 73.5005u 0 75.75u 0 75.7505u {vdd} 76u {vdd} 76.0005u 0 76.25u 0
+ 76.2505u {vdd} 76.5u {vdd} 76.5005u 0 76.75u 0 76.7505u {vdd} 77u {vdd} 77.0005u 0 77.25u 0
+ 77.2505u {vdd} 77.5u {vdd} 77.5005u 0 79.75u 0 79.7505u {vdd} 80u {vdd} 80.0005u 0 80.25u 0
+ 80.2505u {vdd} 80.5u {vdd} 80.5005u 0 80.75u 0 80.7505u {vdd} 81u {vdd} 81.0005u 0 81.25u 0
+ 81.2505u {vdd} 81.5u {vdd} 81.5005u 0 83.75u 0 83.7505u {vdd} 84u {vdd} 84.0005u 0 84.25u 0
+ 84.2505u {vdd} 84.5u {vdd} 84.5005u 0 84.75u 0 84.7505u {vdd} 85u {vdd} 85.0005u 0 85.25u 0
+ 85.2505u {vdd} 85.5u {vdd} 85.5005u 0 87.75u 0 87.7505u {vdd} 88u {vdd} 88.0005u 0 88.25u 0
+ 88.2505u {vdd} 88.5u {vdd} 88.5005u 0 88.75u 0 88.7505u {vdd} 89u {vdd} 89.0005u 0 89.25u 0
+ 89.2505u {vdd} 89.5u {vdd} 89.5005u 0 90.75u 0 90.7505u {vdd} 91u {vdd} 91.0005u 0 91.25u 0
+ 91.2505u {vdd} 91.5u {vdd} 91.5005u 0 91.75u 0 91.7505u {vdd} 92u {vdd} 92.0005u 0 92.25u 0
+ 92.2505u {vdd} 92.5u {vdd} 92.5005u 0 94.75u 0 94.7505u {vdd} 95u {vdd} 95.0005u 0 95.25u 0
+ 95.2505u {vdd} 95.5u {vdd} 95.5005u 0 95.75u 0 95.7505u {vdd} 96u {vdd} 96.0005u 0 96.25u 0
+ 96.2505u {vdd} 96.5u {vdd} 96.5005u 0 98.75u 0 98.7505u {vdd} 99u {vdd} 99.0005u 0 99.25u 0
+ 99.2505u {vdd} 99.5u {vdd} 99.5005u 0 99.75u 0 99.7505u {vdd} 100u {vdd} 100.0005u 0 100.25u 0
+ 100.2505u {vdd} 100.5u {vdd} 100.5005u 0 102.75u 0 102.7505u {vdd} 103u {vdd} 103.0005u 0 103.25u 0
+ 103.2505u {vdd} 103.5u {vdd} 103.5005u 0 103.75u 0 103.7505u {vdd} 104u {vdd} 104.0005u 0 104.25u 0
+ 104.2505u {vdd} 104.5u {vdd} 104.5005u 0 106.75u 0 106.7505u {vdd} 107u {vdd} 107.0005u 0 107.25u 0
+ 107.2505u {vdd} 107.5u {vdd} 107.5005u 0 107.75u 0 107.7505u {vdd} 108u {vdd} 108.0005u 0 108.25u 0
+ 108.2505u {vdd} 108.5u {vdd} 108.5005u 0 110.75u 0 110.7505u {vdd} 111u {vdd} 111.0005u 0 111.25u 0
+ 111.2505u {vdd} 111.5u {vdd} 111.5005u 0 111.75u 0 111.7505u {vdd} 112u {vdd} 112.0005u 0 112.25u 0
+ 112.2505u {vdd} 112.5u {vdd} 112.5005u 0 113.25u 0 113.2505u {vdd} 113.5u {vdd} 113.5005u 0 113.75u 0
+ 113.7505u {vdd} 114u {vdd} 114.0005u 0 114.25u 0 114.2505u {vdd} 114.5u {vdd} 114.5005u 0 114.75u 0
+ 114.7505u {vdd} 115u {vdd} 115.0005u 0 117.25u 0 117.2505u {vdd} 117.5u {vdd} 117.5005u 0 117.75u 0
+ 117.7505u {vdd} 118u {vdd} 118.0005u 0 118.25u 0 118.2505u {vdd} 118.5u {vdd} 118.5005u 0 118.75u 0
+ 118.7505u {vdd} 119u {vdd} 119.0005u 0 121.25u 0 121.2505u {vdd} 121.5u {vdd} 121.5005u 0 121.75u 0
+ 121.7505u {vdd} 122u {vdd} 122.0005u 0 122.25u 0 122.2505u {vdd} 122.5u {vdd} 122.5005u 0 122.75u 0
+ 122.7505u {vdd} 123u {vdd} 123.0005u 0 125.25u 0 125.2505u {vdd} 125.5u {vdd} 125.5005u 0 125.75u 0
+ 125.7505u {vdd} 126u {vdd} 126.0005u 0)
vd1 d1_drive 0 pwl(0u 0 0.75u 0 0.7505u {vdd} 1u {vdd} 1.0005u 0 1.25u 0 1.2505u {vdd} 1.5u {vdd}
+ 1.5005u 0 2.75u 0 2.7505u {vdd} 3u {vdd} 3.0005u 0 3.25u 0 3.2505u {vdd} 3.5u {vdd}
+ 3.5005u 0 4.75u 0 4.7505u {vdd} 5u {vdd} 5.0005u 0 5.25u 0 5.2505u {vdd} 5.5u {vdd}
+ 5.5005u 0 6.75u 0 6.7505u {vdd} 7u {vdd} 7.0005u 0 7.25u 0 7.2505u {vdd} 7.5u {vdd}
+ 7.5005u 0 8.75u 0 8.7505u {vdd} 9u {vdd} 9.0005u 0 9.25u 0 9.2505u {vdd} 9.5u {vdd}
+ 9.5005u 0 10.75u 0 10.7505u {vdd} 11u {vdd} 11.0005u 0 11.25u 0 11.2505u {vdd} 11.5u {vdd}
+ 11.5005u 0 12.75u 0 12.7505u {vdd} 13u {vdd} 13.0005u 0 13.25u 0 13.2505u {vdd} 13.5u {vdd}
+ 13.5005u 0 14.75u 0 14.7505u {vdd} 15u {vdd} 15.0005u 0 15.25u 0 15.2505u {vdd} 15.5u {vdd}
+ 15.5005u 0 16.75u 0 16.7505u {vdd} 17u {vdd} 17.0005u 0 17.25u 0 17.2505u {vdd} 18.25u {vdd}
+ 18.2505u 0 18.5u 0 18.5005u {vdd} 18.75u {vdd} 18.7505u 0 19u 0 19.0005u {vdd} 20.25u {vdd}
+ 20.2505u 0 20.5u 0 20.5005u {vdd} 20.75u {vdd} 20.7505u 0 21u 0 21.0005u {vdd} 22.25u {vdd}
+ 22.2505u 0 22.5u 0 22.5005u {vdd} 22.75u {vdd} 22.7505u 0 23u 0 23.0005u {vdd} 24.25u {vdd}
+ 24.2505u 0 24.5u 0 24.5005u {vdd} 24.75u {vdd} 24.7505u 0 25u 0 25.0005u {vdd} 26.25u {vdd}
+ 26.2505u 0 26.5u 0 26.5005u {vdd} 26.75u {vdd} 26.7505u 0 27u 0 27.0005u {vdd} 28.25u {vdd}
+ 28.2505u 0 28.5u 0 28.5005u {vdd} 28.75u {vdd} 28.7505u 0 29u 0 29.0005u {vdd} 30.25u {vdd}
+ 30.2505u 0 30.5u 0 30.5005u {vdd} 30.75u {vdd} 30.7505u 0 31u 0 31.0005u {vdd} 32.25u {vdd}
+ 32.2505u 0 32.5u 0 32.5005u {vdd} 32.75u {vdd} 32.7505u 0 33u 0 33.0005u {vdd} 34.25u {vdd}
+ 34.2505u 0 34.5u 0 34.5005u {vdd} 34.75u {vdd} 34.7505u 0 35u 0 35.0005u {vdd} 36.25u {vdd}
+ 36.2505u 0 36.5u 0 36.5005u {vdd} 36.75u {vdd} 36.7505u 0 37u 0 37.0005u {vdd} 38.25u {vdd}
+ 38.2505u 0 38.5u 0 38.5005u {vdd} 38.75u {vdd} 38.7505u 0 39u 0 39.0005u {vdd} 40.25u {vdd}
+ 40.2505u 0 40.5u 0 40.5005u {vdd} 40.75u {vdd} 40.7505u 0 41u 0 41.0005u {vdd} 42.25u {vdd}
+ 42.2505u 0 42.5u 0 42.5005u {vdd} 42.75u {vdd} 42.7505u 0 43u 0 43.0005u {vdd} 44.25u {vdd}
+ 44.2505u 0 44.5u 0 44.5005u {vdd} 44.75u {vdd} 44.7505u 0 45u 0 45.0005u {vdd} 46.25u {vdd}
+ 46.2505u 0 46.5u 0 46.5005u {vdd} 46.75u {vdd} 46.7505u 0 47u 0 47.0005u {vdd} 48.25u {vdd}
+ 48.2505u 0 48.5u 0 48.5005u {vdd} 48.75u {vdd} 48.7505u 0 49u 0 49.0005u {vdd} 50.25u {vdd}
+ 50.2505u 0 50.5u 0 50.5005u {vdd} 50.75u {vdd} 50.7505u 0 51u 0 51.0005u {vdd} 52.25u {vdd}
+ 52.2505u 0 52.5u 0 52.5005u {vdd} 52.75u {vdd} 52.7505u 0 53u 0 53.0005u {vdd} 54.25u {vdd}
+ 54.2505u 0 54.5u 0 54.5005u {vdd} 54.75u {vdd} 54.7505u 0 55u 0 55.0005u {vdd} 56.25u {vdd}
+ 56.2505u 0 56.5u 0 56.5005u {vdd} 56.75u {vdd} 56.7505u 0 57u 0 57.0005u {vdd} 58.25u {vdd}
+ 58.2505u 0 58.5u 0 58.5005u {vdd} 58.75u {vdd} 58.7505u 0 59u 0 59.0005u {vdd} 60.25u {vdd}
+ 60.2505u 0 60.5u 0 60.5005u {vdd} 60.75u {vdd} 60.7505u 0 61u 0 61.0005u {vdd} 62.25u {vdd}
+ 62.2505u 0 62.5u 0 62.5005u {vdd} 62.75u {vdd} 62.7505u 0 63u 0 63.0005u {vdd} 64.25u {vdd}
+ 64.2505u 0 64.5u 0 64.5005u {vdd} 64.75u {vdd} 64.7505u 0 65u 0 65.0005u {vdd} 66u {vdd}
+ 66.0005u 0 66.75u 0 66.7505u {vdd} 67u {vdd} 67.0005u 0 67.25u 0 67.2505u {vdd} 67.5u {vdd}
+ 67.5005u 0 68.75u 0 68.7505u {vdd} 69u {vdd} 69.0005u 0 69.25u 0 69.2505u {vdd} 69.5u {vdd}
+ 69.5005u 0 70.75u 0 70.7505u {vdd} 71u {vdd} 71.0005u 0 71.25u 0 71.2505u {vdd} 71.5u {vdd}
+ 71.5005u 0 72.75u 0 72.7505u {vdd} 73u {vdd} 73.0005u 0 73.25u 0 73.2505u {vdd} 73.5u {vdd}
+ 73.5005u 0 74.75u 0 74.7505u {vdd} 75u {vdd} 75.0005u 0 75.25u 0 75.2505u {vdd} 75.5u {vdd}
+ 75.5005u 0 76.75u 0 76.7505u {vdd} 77u {vdd} 77.0005u 0 77.25u 0 77.2505u {vdd} 77.5u {vdd}
+ 77.5005u 0 78.75u 0 78.7505u {vdd} 79u {vdd} 79.0005u 0 79.25u 0 79.2505u {vdd} 79.5u {vdd}
+ 79.5005u 0 80.75u 0 80.7505u {vdd} 81u {vdd} 81.0005u 0 81.25u 0 81.2505u {vdd} 81.5u {vdd}
+ 81.5005u 0 82.75u 0 82.7505u {vdd} 83u {vdd} 83.0005u 0 83.25u 0 83.2505u {vdd} 83.5u {vdd}
+ 83.5005u 0 84.75u 0 84.7505u {vdd} 85u {vdd} 85.0005u 0 85.25u 0 85.2505u {vdd} 85.5u {vdd}
+ 85.5005u 0 86.75u 0 86.7505u {vdd} 87u {vdd} 87.0005u 0 87.25u 0 87.2505u {vdd} 87.5u {vdd}
+ 87.5005u 0 88.75u 0 88.7505u {vdd} 89u {vdd} 89.0005u 0 89.25u 0 89.2505u {vdd} 89.5u {vdd}
+ 89.5005u 0 89.75u 0 89.7505u {vdd} 90u {vdd} 90.0005u 0 90.25u 0 90.2505u {vdd} 90.5u {vdd}
+ 90.5005u 0 91.75u 0 91.7505u {vdd} 92u {vdd} 92.0005u 0 92.25u 0 92.2505u {vdd} 92.5u {vdd}
+ 92.5005u 0 93.75u 0 93.7505u {vdd} 94u {vdd} 94.0005u 0 94.25u 0 94.2505u {vdd} 94.5u {vdd}
+ 94.5005u 0 95.75u 0 95.7505u {vdd} 96u {vdd} 96.0005u 0 96.25u 0 96.2505u {vdd} 96.5u {vdd}
+ 96.5005u 0 97.75u 0 97.7505u {vdd} 98u {vdd} 98.0005u 0 98.25u 0 98.2505u {vdd} 98.5u {vdd}
+ 98.5005u 0 99.75u 0 99.7505u {vdd} 100u {vdd} 100.0005u 0 100.25u 0 100.2505u {vdd} 100.5u {vdd}
+ 100.5005u 0 101.75u 0 101.7505u {vdd} 102u {vdd} 102.0005u 0 102.25u 0 102.2505u {vdd} 102.5u {vdd}
+ 102.5005u 0 103.75u 0 103.7505u {vdd} 104u {vdd} 104.0005u 0 104.25u 0 104.2505u {vdd} 104.5u {vdd}
+ 104.5005u 0 105.75u 0 105.7505u {vdd} 106u {vdd} 106.0005u 0 106.25u 0 106.2505u {vdd} 106.5u {vdd}
+ 106.5005u 0 107.75u 0 107.7505u {vdd} 108u {vdd} 108.0005u 0 108.25u 0 108.2505u {vdd} 108.5u {vdd}
+ 108.5005u 0 109.75u 0 109.7505u {vdd} 110u {vdd} 110.0005u 0 110.25u 0 110.2505u {vdd} 110.5u {vdd}
+ 110.5005u 0 111.75u 0 111.7505u {vdd} 112u {vdd} 112.0005u 0 112.25u 0 112.2505u {vdd} 113.25u {vdd}
+ 113.2505u 0 113.5u 0 113.5005u {vdd} 113.75u {vdd} 113.7505u 0 114u 0 114.0005u {vdd} 115.25u {vdd}
+ 115.2505u 0 115.5u 0 115.5005u {vdd} 115.75u {vdd} 115.7505u 0 116u 0 116.0005u {vdd} 117.25u {vdd}
+ 117.2505u 0 117.5u 0 117.5005u {vdd} 117.75u {vdd} 117.7505u 0 118u 0 118.0005u {vdd} 119.25u {vdd}
+ 119.2505u 0 119.5u 0 119.5005u {vdd} 119.75u {vdd} 119.7505u 0 120u 0 120.0005u {vdd} 121.25u {vdd}
+ 121.2505u 0 121.5u 0 121.5005u {vdd} 121.75u {vdd} 121.7505u 0 122u 0 122.0005u {vdd} 123.25u {vdd}
+ 123.2505u 0 123.5u 0 123.5005u {vdd} 123.75u {vdd} 123.7505u 0 124u 0 124.0005u {vdd} 125.25u {vdd}
+ 125.2505u 0 125.5u 0 125.5005u {vdd} 125.75u {vdd} 125.7505u 0 126u 0 126.0005u {vdd})
vd0 d0_drive 0 pwl(0u {vdd} 0.75u {vdd} 0.7505u 0 1u 0 1.0005u {vdd} 1.75u {vdd} 1.7505u 0 2u 0
+ 2.0005u {vdd} 2.75u {vdd} 2.7505u 0 3u 0 3.0005u {vdd} 3.75u {vdd} 3.7505u 0 4u 0
+ 4.0005u {vdd} 4.75u {vdd} 4.7505u 0 5u 0 5.0005u {vdd} 5.75u {vdd} 5.7505u 0 6u 0
+ 6.0005u {vdd} 6.75u {vdd} 6.7505u 0 7u 0 7.0005u {vdd} 7.75u {vdd} 7.7505u 0 8u 0
+ 8.0005u {vdd} 8.75u {vdd} 8.7505u 0 9u 0 9.0005u {vdd} 9.75u {vdd} 9.7505u 0 10u 0
+ 10.0005u {vdd} 10.75u {vdd} 10.7505u 0 11u 0 11.0005u {vdd} 11.75u {vdd} 11.7505u 0 12u 0
+ 12.0005u {vdd} 12.75u {vdd} 12.7505u 0 13u 0 13.0005u {vdd} 13.75u {vdd} 13.7505u 0 14u 0
+ 14.0005u {vdd} 14.75u {vdd} 14.7505u 0 15u 0 15.0005u {vdd} 15.75u {vdd} 15.7505u 0 16u 0
+ 16.0005u {vdd} 16.75u {vdd} 16.7505u 0 17u 0 17.0005u {vdd} 17.5u {vdd} 17.5005u 0 17.75u 0
+ 17.7505u {vdd} 18u {vdd} 18.0005u 0 18.75u 0 18.7505u {vdd} 19u {vdd} 19.0005u 0 19.75u 0
+ 19.7505u {vdd} 20u {vdd} 20.0005u 0 20.75u 0 20.7505u {vdd} 21u {vdd} 21.0005u 0 21.75u 0
+ 21.7505u {vdd} 22u {vdd} 22.0005u 0 22.75u 0 22.7505u {vdd} 23u {vdd} 23.0005u 0 23.75u 0
+ 23.7505u {vdd} 24u {vdd} 24.0005u 0 24.75u 0 24.7505u {vdd} 25u {vdd} 25.0005u 0 25.75u 0
+ 25.7505u {vdd} 26u {vdd} 26.0005u 0 26.75u 0 26.7505u {vdd} 27u {vdd} 27.0005u 0 27.75u 0
+ 27.7505u {vdd} 28u {vdd} 28.0005u 0 28.75u 0 28.7505u {vdd} 29u {vdd} 29.0005u 0 29.75u 0
+ 29.7505u {vdd} 30u {vdd} 30.0005u 0 30.75u 0 30.7505u {vdd} 31u {vdd} 31.0005u 0 31.75u 0
+ 31.7505u {vdd} 32u {vdd} 32.0005u 0 32.75u 0 32.7505u {vdd} 33u {vdd} 33.0005u 0 33.75u 0
+ 33.7505u {vdd} 34u {vdd} 34.0005u 0 34.75u 0 34.7505u {vdd} 35u {vdd} 35.0005u 0 35.75u 0
+ 35.7505u {vdd} 36u {vdd} 36.0005u 0 36.75u 0 36.7505u {vdd} 37u {vdd} 37.0005u 0 37.75u 0
+ 37.7505u {vdd} 38u {vdd} 38.0005u 0 38.75u 0 38.7505u {vdd} 39u {vdd} 39.0005u 0 39.75u 0
+ 39.7505u {vdd} 40u {vdd} 40.0005u 0 40.75u 0 40.7505u {vdd} 41u {vdd} 41.0005u 0 41.75u 0
+ 41.7505u {vdd} 42.25u {vdd} 42.2505u 0 42.5u 0 42.5005u {vdd} 43.25u {vdd} 43.2505u 0 43.5u 0
+ 43.5005u {vdd} 44.25u {vdd} 44.2505u 0 44.5u 0 44.5005u {vdd} 45.25u {vdd} 45.2505u 0 45.5u 0
+ 45.5005u {vdd} 46.25u {vdd} 46.2505u 0 46.5u 0 46.5005u {vdd} 47.25u {vdd} 47.2505u 0 47.5u 0
+ 47.5005u {vdd} 48.25u {vdd} 48.2505u 0 48.5u 0 48.5005u {vdd} 49.25u {vdd} 49.2505u 0 49.5u 0
+ 49.5005u {vdd} 50.25u {vdd} 50.2505u 0 50.5u 0 50.5005u {vdd} 51.25u {vdd} 51.2505u 0 51.5u 0
+ 51.5005u {vdd} 52.25u {vdd} 52.2505u 0 52.5u 0 52.5005u {vdd} 53.25u {vdd} 53.2505u 0 53.5u 0
+ 53.5005u {vdd} 54.25u {vdd} 54.2505u 0 54.5u 0 54.5005u {vdd} 55.25u {vdd} 55.2505u 0 55.5u 0
+ 55.5005u {vdd} 56.25u {vdd} 56.2505u 0 56.5u 0 56.5005u {vdd} 57.25u {vdd} 57.2505u 0 57.5u 0
+ 57.5005u {vdd} 58.25u {vdd} 58.2505u 0 58.5u 0 58.5005u {vdd} 59.25u {vdd} 59.2505u 0 59.5u 0
+ 59.5005u {vdd} 60.25u {vdd} 60.2505u 0 60.5u 0 60.5005u {vdd} 61.25u {vdd} 61.2505u 0 61.5u 0
+ 61.5005u {vdd} 62.25u {vdd} 62.2505u 0 62.5u 0 62.5005u {vdd} 63.25u {vdd} 63.2505u 0 63.5u 0
+ 63.5005u {vdd} 64.25u {vdd} 64.2505u 0 64.5u 0 64.5005u {vdd} 65.25u {vdd} 65.2505u 0 65.5u 0
+ 65.5005u {vdd} 66u {vdd} 66.0005u 0 66.25u 0 66.2505u {vdd} 66.5u {vdd} 66.5005u 0 67.25u 0
+ 67.2505u {vdd} 67.5u {vdd} 67.5005u 0 68.25u 0 68.2505u {vdd} 68.5u {vdd} 68.5005u 0 69.25u 0
+ 69.2505u {vdd} 69.5u {vdd} 69.5005u 0 70.25u 0 70.2505u {vdd} 70.5u {vdd} 70.5005u 0 71.25u 0
+ 71.2505u {vdd} 71.5u {vdd} 71.5005u 0 72.25u 0 72.2505u {vdd} 72.5u {vdd} 72.5005u 0 73.25u 0
+ 73.2505u {vdd} 73.5u {vdd} 73.5005u 0 74.25u 0 74.2505u {vdd} 74.5u {vdd} 74.5005u 0 75.25u 0
+ 75.2505u {vdd} 75.5u {vdd} 75.5005u 0 76.25u 0 76.2505u {vdd} 76.5u {vdd} 76.5005u 0 77.25u 0
+ 77.2505u {vdd} 77.5u {vdd} 77.5005u 0 78.25u 0 78.2505u {vdd} 78.5u {vdd} 78.5005u 0 79.25u 0
+ 79.2505u {vdd} 79.5u {vdd} 79.5005u 0 80.25u 0 80.2505u {vdd} 80.5u {vdd} 80.5005u 0 81.25u 0
+ 81.2505u {vdd} 81.5u {vdd} 81.5005u 0 82.25u 0 82.2505u {vdd} 82.5u {vdd} 82.5005u 0 83.25u 0
+ 83.2505u {vdd} 83.5u {vdd} 83.5005u 0 84.25u 0 84.2505u {vdd} 84.5u {vdd} 84.5005u 0 85.25u 0
+ 85.2505u {vdd} 85.5u {vdd} 85.5005u 0 86.25u 0 86.2505u {vdd} 86.5u {vdd} 86.5005u 0 87.25u 0
+ 87.2505u {vdd} 87.5u {vdd} 87.5005u 0 88.25u 0 88.2505u {vdd} 88.5u {vdd} 88.5005u 0 89.25u 0
+ 89.2505u {vdd} 89.75u {vdd} 89.7505u 0 90u 0 90.0005u {vdd} 90.75u {vdd} 90.7505u 0 91u 0
+ 91.0005u {vdd} 91.75u {vdd} 91.7505u 0 92u 0 92.0005u {vdd} 92.75u {vdd} 92.7505u 0 93u 0
+ 93.0005u {vdd} 93.75u {vdd} 93.7505u 0 94u 0 94.0005u {vdd} 94.75u {vdd} 94.7505u 0 95u 0
+ 95.0005u {vdd} 95.75u {vdd} 95.7505u 0 96u 0 96.0005u {vdd} 96.75u {vdd} 96.7505u 0 97u 0
+ 97.0005u {vdd} 97.75u {vdd} 97.7505u 0 98u 0 98.0005u {vdd} 98.75u {vdd} 98.7505u 0 99u 0
+ 99.0005u {vdd} 99.75u {vdd} 99.7505u 0 100u 0 100.0005u {vdd} 100.75u {vdd} 100.7505u 0 101u 0
+ 101.0005u {vdd} 101.75u {vdd} 101.7505u 0 102u 0 102.0005u {vdd} 102.75u {vdd} 102.7505u 0 103u 0
+ 103.0005u {vdd} 103.75u {vdd} 103.7505u 0 104u 0 104.0005u {vdd} 104.75u {vdd} 104.7505u 0 105u 0
+ 105.0005u {vdd} 105.75u {vdd} 105.7505u 0 106u 0 106.0005u {vdd} 106.75u {vdd} 106.7505u 0 107u 0
+ 107.0005u {vdd} 107.75u {vdd} 107.7505u 0 108u 0 108.0005u {vdd} 108.75u {vdd} 108.7505u 0 109u 0
+ 109.0005u {vdd} 109.75u {vdd} 109.7505u 0 110u 0 110.0005u {vdd} 110.75u {vdd} 110.7505u 0 111u 0
+ 111.0005u {vdd} 111.75u {vdd} 111.7505u 0 112u 0 112.0005u {vdd} 112.5u {vdd} 112.5005u 0 112.75u 0
+ 112.7505u {vdd} 113u {vdd} 113.0005u 0 113.75u 0 113.7505u {vdd} 114u {vdd} 114.0005u 0 114.75u 0
+ 114.7505u {vdd} 115u {vdd} 115.0005u 0 115.75u 0 115.7505u {vdd} 116u {vdd} 116.0005u 0 116.75u 0
+ 116.7505u {vdd} 117u {vdd} 117.0005u 0 117.75u 0 117.7505u {vdd} 118u {vdd} 118.0005u 0 118.75u 0
+ 118.7505u {vdd} 119u {vdd} 119.0005u 0 119.75u 0 119.7505u {vdd} 120u {vdd} 120.0005u 0 120.75u 0
+ 120.7505u {vdd} 121u {vdd} 121.0005u 0 121.75u 0 121.7505u {vdd} 122u {vdd} 122.0005u 0 122.75u 0
+ 122.7505u {vdd} 123u {vdd} 123.0005u 0 123.75u 0 123.7505u {vdd} 124u {vdd} 124.0005u 0 124.75u 0
+ 124.7505u {vdd} 125u {vdd} 125.0005u 0 125.75u 0 125.7505u {vdd} 126u {vdd} 126.0005u 0)

* trim word 16
vtrim4 trim4_drive 0 {vdd}
vtrim3 trim3_drive 0 0
vtrim2 trim2_drive 0 0
vtrim1 trim1_drive 0 0
vtrim0 trim0_drive 0 0
vpd pd_drive 0 0

* KLU solves the extracted macro about three times faster than Sparse
.option klu

.control
save v(out)
tran 1n 126.25u
set wr_singlescale
set wr_vecnames
wrdata transitions.txt v(out)
.endc
.end
