Phase-domain model failures
===========================

Feedback edge early while the pump runs
---------------------------------------

The time-stepped model found each fb edge by linear interpolation over a whole sub-step, using the frequency at the sub-step's end. When a pump side turned on at the reference edge, vctrl rose by tens of millivolts over that sub-step, which put the edge 1.6 ps early after a 100 ps phase step. The edge is now found in three passes, each over the part of the sub-step that leads to it.

Reference edge left to the next call
------------------------------------

A feedback edge that landed within the time tolerance of the end of an advance ended the call before the reference edge at that end was handled, so the detector saw that edge one call late. Edges due at the current time are now handled before the end of the call is tested.

Register write lost after reset release
---------------------------------------

The logic bench wrote CTRL in the first cycle after rst_n was released, while pll_ctrl's reset synchroniser still held its registers in reset, so the band override was lost. The bench now waits four reference cycles after release before its first register access.
