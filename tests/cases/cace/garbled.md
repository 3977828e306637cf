
# CACE Summary for sa_latch

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| inside_max           | ngspice              | inside_max           |               ​ |          ​ |            ​ |          ​ |           40 |     39.999 |   Pass ✅    |
| inside_min           | ngspice              | inside_min           |              40 |     40.001 |  40.001 |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |

