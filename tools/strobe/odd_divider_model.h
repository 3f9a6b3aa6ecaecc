//------------------------------------------------------------------------------
// odd_divider_model.h  half-cycle event model of the divide-by-5
//------------------------------------------------------------------------------
#pragma once

// The 50% divide-by-5 of "The Design of High Performance CMOS Odd Divider"
// (sections 2 and 3): the VCO clock passes through an XOR with the divider
// output into a divide-by-2.5 counter with asynchronous clear, which drives a
// master-slave toggle stage. Gate delays are taken as zero, but events inside
// one VCO half-cycle are applied in causal order.

namespace letdiv {

class OddDividerModel {
public:
    // reset: counter cleared, toggle stage at 0
    void hold()
    {
        reset_ = true;
        clear_ = true;
        count_ = 0;
        pulse_ = true;
        master_ = false;
        output_ = false;
    }

    // The reset ends after the edge just applied, as the counter's own clear does.
    void release()
    {
        reset_ = false;
        clear_ = false;
    }

    // One VCO edge. The XOR is driven until it settles, because a toggle of
    // the output flips it again (the spurious edge, which the clear masks).
    void clock_edge(bool clock)
    {
        clock_ = clock;
        while (drive_xor()) {
        }
        if (!reset_)
            clear_ = false;
    }

    bool output() const { return output_; }

private:
    bool drive_xor()
    {
        bool level = clock_ != output_;
        if (level == xor_)
            return false;
        xor_ = level;

        // count rising edges, second one drops the pulse
        if (xor_ && !clear_) {
            ++count_;
            if (count_ == 2)
                set_pulse(false);
        }

        // falling edge after a full count clears
        if (!xor_ && count_ == 2) {
            clear_ = true;
            count_ = 0;
            set_pulse(true);
        }
        return true;
    }

    // master-slave toggle stage on the divide-by-2.5 pulse
    void set_pulse(bool level)
    {
        pulse_ = level;
        if (pulse_)
            output_ = master_;
        else
            master_ = !output_;
    }

    bool clock_ = false;
    bool xor_ = false;
    bool reset_ = true;
    bool clear_ = true;
    int count_ = 0;
    bool pulse_ = true;
    bool master_ = false;
    bool output_ = false;
};

}  // namespace letdiv
