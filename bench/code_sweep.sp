* code sweep, included by the benches that read every code from one DC sweep of X
* While X goes from k to k + 1, each code pin that differs between the two codes moves
* linearly, so that every point of the sweep starts from a close solution. At each whole X
* the pins stand at code X. pin() gives a code pin's level as a fraction of the supply.
.func bitof(k, weight) {floor(k / weight) - 2 * floor(k / (2 * weight))}
.func pin(x, weight) {bitof(floor(x), weight) + (bitof(floor(x) + 1, weight) - bitof(floor(x), weight)) * (x - floor(x))}
vx x 0 0
