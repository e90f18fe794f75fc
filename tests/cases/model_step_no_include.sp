Step bench without the top-level include
* A step bench without the top-level include, which the model must refuse
vsup vdd 0 1.8
.end
