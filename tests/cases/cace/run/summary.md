
# CACE Summary for gc2t

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| write at tt, nominal devices | ngspice              | t90_ns               |             any |      4.424 |            ​ |          ​ |          any |      4.424 |   Pass ✅    |
| write at tt, nominal devices | ngspice              | vstress_v            |             any |        1.7 |            ​ |          ​ |         1.95 |        1.7 |   Pass ✅    |
| write at tt, 2 mismatch samples, seeds 11001 to 11002 | ngspice              | t90_ns               |             any |     3.0087 |            ​ |          ​ |          any |     4.0154 |   Pass ✅    |
| write at tt, 2 mismatch samples, seeds 11001 to 11002 | ngspice              | vstress_v            |             any |        1.7 |            ​ |          ​ |          any |    1.70001 |   Pass ✅    |
| retention at tt, nominal devices | ngspice              | tret_us              |             100 |   104110.0 |            ​ |          ​ |          any |   104110.0 |   Pass ✅    |
| retention at tt, nominal devices | ngspice              | lower_bound          |             any |        0.0 |            ​ |          ​ |          any |        0.0 |   Pass ✅    |
| retention at tt, nominal devices | ngspice              | v0_release_v         |             any |  0.1839197 |            ​ |          ​ |          any |  0.1839197 |   Pass ✅    |
| retention at tt, nominal devices | ngspice              | v1_release_v         |             any |   1.086329 |            ​ |          ​ |          any |   1.086329 |   Pass ✅    |
| retention at tt, 2 mismatch samples, seeds 11001 to 11002 | ngspice              | tret_us              |             100 |   104404.0 |            ​ |          ​ |          any |   104687.0 |   Pass ✅    |
| retention at tt, 2 mismatch samples, seeds 11001 to 11002 | ngspice              | lower_bound          |             any |        0.0 |            ​ |          ​ |          any |        0.0 |   Pass ✅    |
| retention at tt, 2 mismatch samples, seeds 11001 to 11002 | ngspice              | v0_release_v         |             any |  0.1813812 |            ​ |          ​ |          any |  0.1837717 |   Pass ✅    |
| retention at tt, 2 mismatch samples, seeds 11001 to 11002 | ngspice              | v1_release_v         |             any |   1.084631 |            ​ |          ​ |          any |   1.085894 |   Pass ✅    |

