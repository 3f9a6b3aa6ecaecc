//------------------------------------------------------------------------------
// loop.h  Verilated control logic closed around the plant
//------------------------------------------------------------------------------
#pragma once

#include "params.h"
#include "plant.h"

#include <memory>
#include <vector>

class Vletdiv_control;
class VerilatedContext;

namespace letdiv {

class LogicLoop {
public:
    explicit LogicLoop(const Params& params);
    ~LogicLoop();

    void reset(int cycles);
    void step();
    void write_register(int address, int data);
    int  read_register(int address);

    const Controls& controls() const { return controls_; }
    Vletdiv_control& logic() { return *logic_; }

    bool lock() const;
    bool loss_of_lock() const;
    bool cal_fail() const;
    bool ready() const;
    int  strobe_code() const;
    bool strobe_hold() const;
    bool strobe_request() const;
    bool chain_enable() const;

    Plant plant;
    bool  standby = false;
    bool  force_outer = false;  // outer flag forced on, for the logic's loss rule
    long  cycle = 0;
    long  fll_edges = 0;

private:
    void read_controls();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vletdiv_control>  logic_;
    std::vector<double>               pending_falls_;
    Controls                          controls_;
};

}  // namespace letdiv
