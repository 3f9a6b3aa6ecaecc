//------------------------------------------------------------------------------
// strobe_code_table.h  strobe code to copy release and polarity
//------------------------------------------------------------------------------
#pragma once

namespace letdiv {

// The release offset is counted in VCO half-cycles from a falling edge of the
// main divider's output, the toggle that leaves it in its own reset state.
struct StrobeCode {
    int  release;
    bool invert;
};

constexpr int strobe_code_count = 10;

// Odd codes release the copy five half-cycles away and take its complement,
// because the copy's own edges can only sit an even number of half-cycles
// from the main divider's.
constexpr StrobeCode strobe_code_table[strobe_code_count] = {
    // release  invert
    {0,         false},     // code 0
    {6,         true},      // code 1
    {2,         false},     // code 2
    {8,         true},      // code 3
    {4,         false},     // code 4
    {0,         true},      // code 5
    {6,         false},     // code 6
    {2,         true},      // code 7
    {8,         false},     // code 8
    {4,         true},      // code 9
};

// table against its rule
constexpr bool strobe_code_table_follows_rule()
{
    for (int k = 0; k < strobe_code_count; ++k) {
        bool odd = k % 2 == 1;
        int release = odd ? (k + 5) % 10 : k;
        if (strobe_code_table[k].release != release || strobe_code_table[k].invert != odd)
            return false;
    }
    return true;
}

static_assert(strobe_code_table_follows_rule(), "strobe code table breaks its rule");

}  // namespace letdiv
