//------------------------------------------------------------------------------
// strobe_code_table.h  strobe code to release tap and clock polarity
//------------------------------------------------------------------------------
#pragma once

namespace letdiv {

// Tap j releases the copy 2 j VCO half-cycles after a falling edge of the
// main divider's output, the toggle that leaves it in its own preset state.
struct StrobeCode {
    int  tap;
    bool invert;
};

constexpr int strobe_code_count = 10;
constexpr int strobe_tap_count = 5;

// Odd codes run the copy on the inverted clock, because the copy's own edges
// can only sit an even number of half-cycles from the main divider's on the
// same clock. There each tap lands one half-cycle earlier.
constexpr StrobeCode strobe_code_table[strobe_code_count] = {
    // tap  invert
    {5,     false},     // code 0
    {1,     true},      // code 1
    {1,     false},     // code 2
    {2,     true},      // code 3
    {2,     false},     // code 4
    {3,     true},      // code 5
    {3,     false},     // code 6
    {4,     true},      // code 7
    {4,     false},     // code 8
    {5,     true},      // code 9
};

constexpr int strobe_release(int code)
{
    return 2 * strobe_code_table[code].tap;
}

// table against its rule
constexpr bool strobe_code_table_follows_rule()
{
    for (int k = 0; k < strobe_code_count; ++k) {
        bool odd = k % 2 == 1;
        int tap = odd ? (k + 1) / 2 : (k == 0 ? strobe_tap_count : k / 2);
        if (strobe_code_table[k].tap != tap || strobe_code_table[k].invert != odd)
            return false;
    }
    return true;
}

static_assert(strobe_code_table_follows_rule(), "strobe code table breaks its rule");

}  // namespace letdiv
