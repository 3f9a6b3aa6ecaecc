//------------------------------------------------------------------------------
// loop.cpp  Verilated control logic closed around the plant
//------------------------------------------------------------------------------
#include "loop.h"

#include "Vletdiv_control.h"
#include "verilated.h"

#include <algorithm>

namespace letdiv {

namespace {

struct Event {
    double time;
    int    kind;  // 0 reference falls, 1 FLL clock rises, 2 FLL clock falls
};

}  // namespace

LogicLoop::LogicLoop(const Params& params)
    : plant(params), context_(std::make_unique<VerilatedContext>()),
      logic_(std::make_unique<Vletdiv_control>(context_.get(), "letdiv_control"))
{
    auto& l = *logic_;
    l.ref_clk = 0;
    l.fll_clock = 0;
    l.reset_n = 0;
    l.inner = l.outer = l.compare = l.standby = 0;
    l.reg_address = l.reg_write_data = l.reg_write = 0;
    l.eval();
    read_controls();
}

LogicLoop::~LogicLoop()
{
    logic_->final();
}

void LogicLoop::read_controls()
{
    const auto& l = *logic_;
    controls_.band = l.band;
    controls_.gm_code = l.gm_code;
    controls_.tap_select = l.tap_select;
    controls_.dac_code = l.dac_code;
    controls_.enable = l.enable;
    controls_.rf_enable = l.rf_enable;
    controls_.div_reset = l.div_reset;
    controls_.gm_enable = l.gm_enable;
    controls_.fll_enable = l.fll_enable;
    controls_.pfd_reset = l.pfd_reset;
    controls_.hold = l.hold;
    controls_.preset = l.preset;
    controls_.dac_enable = l.dac_enable;
    controls_.dac_zero = l.dac_zero;
}

// Reset is held low over whole reference cycles, then let go between edges.
void LogicLoop::reset(int cycles)
{
    logic_->reset_n = 0;
    logic_->eval();
    for (int i = 0; i < cycles; ++i)
        step();
    logic_->reset_n = 1;
    logic_->eval();
}

// One reference edge: the logic takes the window flags of the period that
// just ended, its outputs drive the plant for the next period, and the FLL
// clock edges of that period follow in time order with the falling reference.
void LogicLoop::step()
{
    auto& l = *logic_;
    l.inner = plant.inner();
    l.outer = plant.outer() || force_outer;
    l.compare = plant.compare();
    l.standby = standby;
    l.ref_clk = 1;
    l.eval();
    read_controls();

    double start = plant.time();
    plant.run_interval(controls_);
    double end = plant.time();
    double half = 0.5 * plant.period();

    std::vector<Event> events;
    events.push_back({start + half, 0});
    for (double t : pending_falls_)
        events.push_back({t, 2});
    pending_falls_.clear();
    for (double t : plant.divided_edges()) {
        events.push_back({t, 1});
        events.push_back({t + half, 2});
    }
    std::stable_sort(events.begin(), events.end(),
                     [](const Event& a, const Event& b) { return a.time < b.time; });

    for (const Event& event : events) {
        if (event.kind == 2 && event.time >= end) {
            pending_falls_.push_back(event.time);
            continue;
        }
        if (event.kind == 0) {
            l.ref_clk = 0;
        } else if (event.kind == 1) {
            l.fll_clock = 1;
            ++fll_edges;
        } else {
            l.fll_clock = 0;
        }
        l.eval();
    }
    ++cycle;
}

void LogicLoop::write_register(int address, int data)
{
    auto& l = *logic_;
    l.reg_address = address;
    l.reg_write_data = data;
    l.reg_write = 1;
    step();
    l.reg_write = 0;
    l.eval();
}

int LogicLoop::read_register(int address)
{
    logic_->reg_address = address;
    logic_->eval();
    return logic_->reg_read_data;
}

bool LogicLoop::lock() const { return logic_->lock; }
bool LogicLoop::loss_of_lock() const { return logic_->loss_of_lock; }
bool LogicLoop::cal_fail() const { return logic_->cal_fail; }
bool LogicLoop::ready() const { return logic_->ready; }
int  LogicLoop::strobe_code() const { return logic_->strobe_code; }
bool LogicLoop::strobe_hold() const { return logic_->strobe_hold; }
bool LogicLoop::strobe_request() const { return logic_->strobe_request; }
bool LogicLoop::chain_enable() const { return logic_->chain_enable; }

}  // namespace letdiv
