# rx_core integral requests absorbed

One version of the CDR added each integral step request into the gathered chunk votes, so a request that met votes its own way was lost in the same step. At +300 ppm the logic bench still counted no errors, but the frequency register read −0.995 code a word, saturated, where the offset needs −0.31. The integrator wound up because the loop threw away the steps that it asked for.

Requests now wait in a count of their own. One is spent only by a step of its own or by cancelling a vote against it. At +300 ppm the register settles between −0.4 and −0.55 and at −300 ppm between +0.05 and +0.25 code a word, with no errors in 100,000 bits at either sign (`cdr_acquisition` case). It settles slowly because the proportional path keeps the votes near balance.
